#pragma once

#include <array>
#include <cstdint>
#include <vector>

#include "parameters.hpp"
#include "receiver.hpp"

namespace alster {

constexpr int prbs_period = 127;

// Gray-coded PRBS7 levels (-3, -1, 1, 3), one period, from the seed's register state.
std::array<int, prbs_period> prbs7_symbols(unsigned seed = 0x7F);

int gray_level(int msb, int lsb);
int msb_of(int level);
int lsb_of(int level);

// Input of one bank at a time after the launch of symbols[0], no symbol outside the list.
double superposed(const Pulse& pulse, const std::vector<int>& symbols, int bank, double time_ps);

// Effective threshold of slicer k in volts: the input above which it reads 1.
double slicer_threshold(const Parameters& parameters, const Conditions& conditions, const Codes& codes, int k);

class Random {
public:
    explicit Random(std::uint64_t seed);
    std::uint64_t next();
    double uniform();  // (0, 1)
    double gaussian();

private:
    std::array<std::uint64_t, 4> state_{};
    bool spare_ready_ = false;
    double spare_ = 0.0;
};

class Link : public Receiver {
public:
    explicit Link(Parameters parameters, std::uint64_t seed = 0x5EED);

    Word next_word(const Codes& codes) override;
    void set_conditions(const Conditions& conditions) override;

    // the last word's slots: the symbol each slot decided on, and its sampling phase (ps after
    // that symbol's launch, with sinusoidal jitter and drift but without random jitter)
    const std::array<int, word_symbols>& sent() const { return sent_; }
    const std::array<double, word_symbols>& phase_ps() const { return phase_; }

    // noiseless input of bank 0 (A) or 1 (B) at a time after the launch of symbol 0
    double input(int ctle, int bank, double time_ps) const;

    const Parameters& parameters() const { return parameters_; }
    const Conditions& conditions() const { return conditions_; }
    long words() const { return words_; }
    double reference_ps() const { return reference_ps_; }

private:
    double input(const Pulse& pulse, int bank, double time_ps) const;

    Parameters parameters_;
    Conditions conditions_;
    Random random_;
    std::array<int, prbs_period> symbols_;
    double reference_ps_ = 0.0;  // the symbol sampled at t is round((t - reference) / UI)
    long words_ = 0;
    long turns_ = 0;
    int last_pi_ = -1;
    double sj_start_ps_ = 0.0;
    double drift_origin_ui_ = 0.0;  // keeps the drift's phase continuous when its rate changes
    std::array<int, word_symbols> sent_{};
    std::array<double, word_symbols> phase_{};
};

}  // namespace alster
