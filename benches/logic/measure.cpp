#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace logic_bench {

int signed_code(bool sign, unsigned magnitude)
{
    return sign ? static_cast<int>(magnitude) : -static_cast<int>(magnitude);
}

int pi_from_pins(std::uint16_t weights, bool qi, bool qq)
{
    int units = 0;
    while (units < 16 && ((weights >> units) & 1U))
        ++units;
    if ((weights >> units) != 0)
        throw MeasureError("interpolator weights are not a thermometer code");
    const int quadrant = qq ? (qi ? 2 : 3) : (qi ? 1 : 0);
    const bool falling = quadrant % 2 == 1;
    if ((!falling && units == 16) || (falling && units == 0))
        throw MeasureError("interpolator weights out of range for quadrant " + std::to_string(quadrant));
    return 16 * quadrant + (falling ? 16 - units : units);
}

// PRBS7 RULE

void PrbsCheck::push(const std::vector<int>& bits)
{
    for (int bit : bits) {
        if (bit != 0 && bit != 1)
            throw MeasureError("a stream bit must be 0 or 1");
        if (history_.size() == 7) {
            ++checked_;
            if (bit != (history_[0] ^ history_[1]))
                ++violations_;
            history_.erase(history_.begin());
        }
        history_.push_back(bit);
    }
}

void PrbsCheck::restart()
{
    history_.clear();
    checked_ = 0;
    violations_ = 0;
}

// CODE TRACK

void CodeTrack::add(int code, long words)
{
    if (code < 0 || code >= alster::pi_codes)
        throw MeasureError("interpolator code " + std::to_string(code) + " is outside 0 to 63");
    if (words < 1)
        throw MeasureError("a code is held for at least one word");
    if (last_ < 0) {
        unwrapped_ = code;
    } else {
        const int step = ((code - last_ + 96) % 64) - 32;
        if (last_ > code && step > 0)
            ++wraps_up_;
        if (last_ < code && step < 0)
            ++wraps_down_;
        unwrapped_ += step;
    }
    last_ = code;
    counts_[unwrapped_] += words;
}

void CodeTrack::restart()
{
    counts_.clear();
    last_ = -1;
    unwrapped_ = 0;
    wraps_up_ = 0;
    wraps_down_ = 0;
}

long CodeTrack::span() const
{
    if (counts_.empty())
        throw MeasureError("no code recorded");
    return counts_.rbegin()->first - counts_.begin()->first;
}

double CodeTrack::mean() const
{
    if (counts_.empty())
        throw MeasureError("no code recorded");
    double sum = 0.0, total = 0.0;
    for (const auto& [code, count] : counts_) {
        sum += static_cast<double>(code) * static_cast<double>(count);
        total += static_cast<double>(count);
    }
    return sum / total;
}

double CodeTrack::rms() const
{
    const double centre = mean();
    double sum = 0.0, total = 0.0;
    for (const auto& [code, count] : counts_) {
        sum += (code - centre) * (code - centre) * static_cast<double>(count);
        total += static_cast<double>(count);
    }
    return std::sqrt(sum / total);
}

int CodeTrack::mode() const
{
    if (counts_.empty())
        throw MeasureError("no code recorded");
    long best = -1;
    int code = 0;
    for (const auto& [unwrapped, count] : counts_) {
        const int wrapped = static_cast<int>(((unwrapped % 64) + 64) % 64);
        if (count > best || (count == best && wrapped < code)) {
            best = count;
            code = wrapped;
        }
    }
    return code;
}

int code_distance(int a, int b)
{
    if (a < 0 || a >= alster::pi_codes || b < 0 || b >= alster::pi_codes)
        throw MeasureError("an interpolator code is 0 to 63");
    return ((b - a + 96) % 64) - 32;
}

double histogram_distance(const CodeTrack& first, const CodeTrack& second)
{
    auto shares = [](const CodeTrack& track) {
        std::array<double, alster::pi_codes> share{};
        double total = 0.0;
        for (const auto& [code, count] : track.counts()) {
            share[static_cast<std::size_t>(((code % 64) + 64) % 64)] += static_cast<double>(count);
            total += static_cast<double>(count);
        }
        if (total <= 0.0)
            throw MeasureError("no code recorded");
        for (double& value : share)
            value /= total;
        return share;
    };
    const auto a = shares(first);
    const auto b = shares(second);
    double sum = 0.0;
    for (int code = 0; code < alster::pi_codes; ++code)
        sum += std::fabs(a[code] - b[code]);
    return 0.5 * sum;
}

std::string describe(const CodeTrack& track)
{
    double total = 0.0;
    for (const auto& [code, count] : track.counts())
        total += static_cast<double>(count);
    std::string text;
    for (const auto& [code, count] : track.counts()) {
        char item[32];
        std::snprintf(item, sizeof item, "%s%ld:%.3f", text.empty() ? "" : " ", ((code % 64) + 64) % 64,
                      static_cast<double>(count) / total);
        text += item;
    }
    return text;
}

// OUTER LEVEL

double outer_level_v(const alster::Link& link, int ctle, int bank, double phase_ps, double gain)
{
    if (bank != 0 && bank != 1)
        throw MeasureError("a bank is 0 (A) or 1 (B)");
    const std::array<int, alster::prbs_period> symbols = alster::prbs7_symbols();
    std::vector<double> levels;
    // a whole period well after symbol 0, so that every symbol before reaches the sample
    for (int n = 4 * alster::prbs_period; n < 5 * alster::prbs_period; ++n)
        if (symbols[n % alster::prbs_period] == 3)
            levels.push_back(gain * link.input(ctle, bank, n * alster::unit_interval_ps + phase_ps));
    if (levels.empty())
        throw MeasureError("no +3 symbol in the pattern");
    std::sort(levels.begin(), levels.end());
    const std::size_t middle = levels.size() / 2;
    return levels.size() % 2 ? levels[middle] : 0.5 * (levels[middle - 1] + levels[middle]);
}

double bank_phase_ps(const alster::Link& link, int bank)
{
    if (bank != 0 && bank != 1)
        throw MeasureError("a bank is 0 (A) or 1 (B)");
    double sum = 0.0;
    int count = 0;
    for (int slot = bank == 0 ? 1 : 0; slot < alster::word_symbols; slot += 2) {
        sum += link.phase_ps()[slot];
        ++count;
    }
    return sum / count;
}

}  // namespace logic_bench
