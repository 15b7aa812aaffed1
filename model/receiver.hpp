// Receiver model as the logic sees it: codes in, one 250 MHz word of 144 bits out.
#pragma once

#include <array>
#include <cstdint>

namespace alster {

constexpr int slicers = 8;  // a1 a2 a3 ae b1 b2 b3 be
constexpr int streams = 18;  // s0..s15, e0, e1

struct Codes {
    int trim = 0;
    bool cal = false;
    int ctle = 0;
    int pi = 0;
    std::array<int, slicers> threshold{};  // signed, a positive code raises the threshold
    std::array<int, slicers> offset{};     // signed trim, the same way
};

// Byte s holds q0 (bit 0, oldest) to q7 (bit 7) of stream s.
using Word = std::array<std::uint8_t, streams>;

// What the bench may vary around the characterised lane.
struct Conditions {
    double noise_mv = 1.5;  // rms at the slicer inputs
    double jitter_ui = 0.01;  // rms random jitter of the sampling instant
    double drift_ui_per_word = 0.0;  // frequency offset, as a phase ramp
    double sj_ui = 0.0;  // sinusoidal jitter amplitude
    double sj_hz = 1e6;
    double gain = 1.0;  // front-end gain against its characterised value
    double cal_share = 0.0;  // share of the input that still reaches the slicers with cal set
    std::array<double, slicers> offset_mv{};  // input-referred offset of each slicer
    std::array<double, slicers> dac_gain{1, 1, 1, 1, 1, 1, 1, 1};  // threshold step against nominal
};

class Receiver {
public:
    virtual ~Receiver() = default;

    // The 64 symbols of the next word, sampled with these codes. The lane hands the word to
    // the logic one word later, and the bench adds that register.
    virtual Word next_word(const Codes& codes) = 0;

    virtual void set_conditions(const Conditions& conditions) = 0;
};

}  // namespace alster
