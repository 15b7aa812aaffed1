#include "link.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace alster {

// SYMBOLS

std::array<int, prbs_period> prbs7_symbols(unsigned seed)
{
    if (seed == 0 || seed > 0x7F)
        throw std::invalid_argument("a PRBS7 seed must be 1 to 127");
    unsigned state = seed;
    auto next_bit = [&state]() {
        const unsigned bit = ((state >> 6) ^ (state >> 5)) & 1U;
        state = ((state << 1) | bit) & 0x7FU;
        return static_cast<int>(bit);
    };
    std::array<int, prbs_period> symbols{};
    for (int& symbol : symbols) {
        const int msb = next_bit();
        const int lsb = next_bit();
        symbol = gray_level(msb, lsb);
    }
    return symbols;
}

int gray_level(int msb, int lsb)
{
    if (msb)
        return lsb ? 1 : 3;
    return lsb ? -1 : -3;
}

int msb_of(int level)
{
    return level > 0 ? 1 : 0;
}

int lsb_of(int level)
{
    return level == 1 || level == -1 ? 1 : 0;
}

double superposed(const Pulse& pulse, const std::vector<int>& symbols, int bank, double time_ps)
{
    const long first = std::max(0L, static_cast<long>(std::ceil((time_ps - pulse.length_ps()) / unit_interval_ps)));
    const long last = std::min(static_cast<long>(symbols.size()) - 1, static_cast<long>(std::floor(time_ps / unit_interval_ps)));
    double sum = 0.0;
    for (long n = first; n <= last; ++n)
        sum += symbols[static_cast<std::size_t>(n)] * pulse.at(bank, time_ps - n * unit_interval_ps);
    return sum / 3.0;
}

double slicer_threshold(const Parameters& parameters, const Conditions& conditions, const Codes& codes, int k)
{
    const SlicerSteps& steps = parameters.slicer[k];
    return steps.threshold_step_v * conditions.dac_gain[k] * codes.threshold[k] + steps.trim_step_v * codes.offset[k] -
           (steps.offset_v + 1e-3 * conditions.offset_mv[k]);
}

// RANDOM NUMBERS
// xoshiro256** seeded by splitmix64, so a seed gives the same noise on every compiler

Random::Random(std::uint64_t seed)
{
    for (std::uint64_t& word : state_) {
        seed += 0x9E3779B97F4A7C15ULL;
        std::uint64_t mixed = seed;
        mixed = (mixed ^ (mixed >> 30)) * 0xBF58476D1CE4E5B9ULL;
        mixed = (mixed ^ (mixed >> 27)) * 0x94D049BB133111EBULL;
        word = mixed ^ (mixed >> 31);
    }
}

std::uint64_t Random::next()
{
    auto rotate = [](std::uint64_t value, int shift) { return (value << shift) | (value >> (64 - shift)); };
    const std::uint64_t result = rotate(state_[1] * 5, 7) * 9;
    const std::uint64_t shifted = state_[1] << 17;
    state_[2] ^= state_[0];
    state_[3] ^= state_[1];
    state_[1] ^= state_[2];
    state_[0] ^= state_[3];
    state_[2] ^= shifted;
    state_[3] = rotate(state_[3], 45);
    return result;
}

double Random::uniform()
{
    return (static_cast<double>(next() >> 11) + 0.5) * 0x1.0p-53;
}

double Random::gaussian()
{
    if (spare_ready_) {
        spare_ready_ = false;
        return spare_;
    }
    const double radius = std::sqrt(-2.0 * std::log(uniform()));
    const double angle = two_pi * uniform();
    spare_ = radius * std::sin(angle);
    spare_ready_ = true;
    return radius * std::cos(angle);
}

// LINK

Link::Link(Parameters parameters, std::uint64_t seed)
    : parameters_(std::move(parameters)), random_(seed), symbols_(prbs7_symbols())
{
    if (parameters_.pulses.empty())
        throw ParameterError("the link needs at least one pulse response");
    double sum = 0.0;
    for (const auto& [code, pulse] : parameters_.pulses)
        sum += pulse.peak_ps(0);
    reference_ps_ = sum / static_cast<double>(parameters_.pulses.size());
}

void Link::set_conditions(const Conditions& conditions)
{
    if (conditions.sj_ui != conditions_.sj_ui || conditions.sj_hz != conditions_.sj_hz)
        sj_start_ps_ = static_cast<double>(words_) * word_ps;
    drift_origin_ui_ += (conditions_.drift_ui_per_word - conditions.drift_ui_per_word) * static_cast<double>(words_);
    conditions_ = conditions;
}

double Link::input(int ctle, int bank, double time_ps) const
{
    return input(parameters_.pulse(ctle), bank, time_ps);
}

double Link::input(const Pulse& pulse, int bank, double time_ps) const
{
    const long first = static_cast<long>(std::ceil((time_ps - pulse.length_ps()) / unit_interval_ps));
    const long last = static_cast<long>(std::floor(time_ps / unit_interval_ps));
    double sum = 0.0;
    for (long n = first; n <= last; ++n) {
        const long index = ((n % prbs_period) + prbs_period) % prbs_period;
        sum += symbols_[index] * pulse.at(bank, time_ps - n * unit_interval_ps);
    }
    return sum / 3.0;
}

Word Link::next_word(const Codes& codes)
{
    if (codes.pi < 0 || codes.pi >= pi_codes)
        throw std::invalid_argument("interpolator code " + std::to_string(codes.pi) + " is outside 0 to 63");
    for (int k = 0; k < slicers; ++k) {
        if (codes.threshold[k] < -127 || codes.threshold[k] > 127)
            throw std::invalid_argument(std::string("threshold code of ") + slicer_names[k] + " is outside -127 to 127");
        if (codes.offset[k] < -63 || codes.offset[k] > 63)
            throw std::invalid_argument(std::string("offset code of ") + slicer_names[k] + " is outside -63 to 63");
    }
    const Pulse& pulse = parameters_.pulse(codes.ctle);

    // a step across 63 and 0 is one code, and the clock moves on by a period
    if (last_pi_ >= 0) {
        if (codes.pi - last_pi_ > pi_codes / 2)
            --turns_;
        else if (last_pi_ - codes.pi > pi_codes / 2)
            ++turns_;
    }
    last_pi_ = codes.pi;

    std::array<double, slicers> thresholds;
    for (int k = 0; k < slicers; ++k)
        thresholds[k] = slicer_threshold(parameters_, conditions_, codes, k);

    const double instant = parameters_.sampling.instant_ps(codes.pi + turns_ * pi_codes);
    const double start = static_cast<double>(words_) * word_ps;
    Word word{};
    for (int slot = 0; slot < word_symbols; ++slot) {
        // odd slots are bank A's, at the code's instant; even slots bank B's, half a period later
        double nominal = start + instant + (slot - 1) * unit_interval_ps +
                         unit_interval_ps * (drift_origin_ui_ + conditions_.drift_ui_per_word *
                                                                    (static_cast<double>(words_) + slot / double(word_symbols)));
        const double elapsed_s = 1e-12 * (nominal - sj_start_ps_);
        nominal += conditions_.sj_ui * unit_interval_ps * std::sin(two_pi * conditions_.sj_hz * elapsed_s);
        const long symbol = std::lround((nominal - reference_ps_) / unit_interval_ps);
        sent_[slot] = symbols_[((symbol % prbs_period) + prbs_period) % prbs_period];
        phase_[slot] = nominal - static_cast<double>(symbol) * unit_interval_ps;

        const int bank = slot % 2 == 1 ? 0 : 1;
        const double when = nominal + conditions_.jitter_ui * unit_interval_ps * random_.gaussian();
        double volts = (codes.cal ? conditions_.cal_share : 1.0) * conditions_.gain * input(pulse, bank, when);
        volts += 1e-3 * conditions_.noise_mv * random_.gaussian();

        std::array<int, 4> decision;
        for (int k = 0; k < 4; ++k)
            decision[k] = volts > thresholds[4 * bank + k] ? 1 : 0;
        const int msb = decision[1];
        const int lsb = decision[0] ^ decision[2];

        // PACKING
        const int stream = slot % 8;
        const int bit = slot / 8;
        word[stream] |= static_cast<std::uint8_t>(msb << bit);
        word[8 + stream] |= static_cast<std::uint8_t>(lsb << bit);
        if (slot % 8 == 5)
            word[16] |= static_cast<std::uint8_t>(decision[3] << bit);
        if (slot % 8 == 4)
            word[17] |= static_cast<std::uint8_t>(decision[3] << bit);
    }
    ++words_;
    return word;
}

}  // namespace alster
