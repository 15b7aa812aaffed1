#pragma once

#include <array>
#include <cstdint>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "link.hpp"

namespace logic_bench {

class MeasureError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// LANE PINS
// A slicer sinks its DAC current from the inn side when its sign pin is high, which raises the
// threshold, so sign 1 is a positive code.
int signed_code(bool sign, unsigned magnitude);

// Interpolator code from w0 .. w15, qi and qq; throws on a pattern the decoder cannot make.
int pi_from_pins(std::uint16_t weights, bool qi, bool qq);

// PRBS7 RULE ON A BIT STREAM
// Every bit must equal the one seven back xor the one six back. A flipped bit breaks the rule
// at three places: its own and six and seven bits later.
class PrbsCheck {
public:
    void push(const std::vector<int>& bits);  // the next bits of the stream, oldest first
    void restart();
    long bits_checked() const { return checked_; }
    long violations() const { return violations_; }

private:
    std::vector<int> history_;  // the last seven bits
    long checked_ = 0;
    long violations_ = 0;
};

// INTERPOLATOR CODE IN LOCK
// Codes are unwrapped, so a step across 63 and 0 is one code and the span is peak to peak.
class CodeTrack {
public:
    void add(int code, long words = 1);
    void restart();
    bool empty() const { return counts_.empty(); }
    long span() const;
    double mean() const;  // unwrapped
    double rms() const;
    int mode() const;  // most frequent, modulo 64; the lower code on a tie
    long wraps_up() const { return wraps_up_; }  // 63 to 0
    long wraps_down() const { return wraps_down_; }  // 0 to 63
    long unwrapped() const { return unwrapped_; }
    const std::map<long, long>& counts() const { return counts_; }  // by unwrapped code

private:
    std::map<long, long> counts_;
    long unwrapped_ = 0;
    int last_ = -1;
    long wraps_up_ = 0;
    long wraps_down_ = 0;
};

// signed distance from code a to code b, the shorter way round: -32 .. 31
int code_distance(int a, int b);

// total variation distance of two histograms' shares by code modulo 64: 0 when alike, 1 when
// they share no code
double histogram_distance(const CodeTrack& first, const CodeTrack& second);

// the histogram's fractions, rounded to 0.001, as "code:share" with the unwrapped code mod 64
std::string describe(const CodeTrack& track);

// OUTER LEVEL
// Median of the noiseless input of one bank over the +3 symbols of a PRBS7 period, sampled
// phase_ps after each one's launch, times the front-end gain.
double outer_level_v(const alster::Link& link, int ctle, int bank, double phase_ps, double gain);

// mean phase of one bank's slots in the link's last word, ps after the decided symbol's launch
double bank_phase_ps(const alster::Link& link, int bank);

}  // namespace logic_bench
