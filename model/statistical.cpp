#include "statistical.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace alster {

namespace {

// a rate is never taken below this, so its logarithm stays finite
constexpr double rate_floor = 1e-300;

// the Gaussian tail is taken as zero beyond this many sigma (Q(38) is about 3e-316)
constexpr double tail_reach = 38.0;

double between(double low, double high, double mean, double sigma)
{
    if (sigma <= 0.0)
        return mean > low && mean <= high ? 1.0 : 0.0;
    const double lower = (low - mean) / sigma;
    const double upper = (high - mean) / sigma;
    if (lower >= 0.0)
        return gaussian_tail(lower) - gaussian_tail(upper);
    if (upper <= 0.0)
        return gaussian_tail(-upper) - gaussian_tail(-lower);
    return 1.0 - gaussian_tail(upper) - gaussian_tail(-lower);
}

int decode(const double* thresholds, double volts)
{
    const int t1 = volts > thresholds[0];
    const int t2 = volts > thresholds[1];
    const int t3 = volts > thresholds[2];
    const int msb = t2;
    const int lsb = t1 ^ t3;
    if (msb)
        return lsb ? 1 : 3;
    return lsb ? -1 : -3;
}

}  // namespace

double gaussian_tail(double z)
{
    if (z == std::numeric_limits<double>::infinity())
        return 0.0;
    if (z == -std::numeric_limits<double>::infinity())
        return 1.0;
    return 0.5 * std::erfc(z / std::sqrt(2.0));
}

StatisticalEye::StatisticalEye(const Pulse& pulse, const EyeConditions& conditions, double grid_ps)
    : pulse_(pulse), conditions_(conditions), grid_ps_(grid_ps)
{
    // each grid point stands for the jitter falling within half a grid step of it
    const double sigma = conditions_.jitter_ps;
    if (sigma > 0.0) {
        jitter_half_ = static_cast<long>(std::ceil(8.0 * sigma / grid_ps_));
        for (long k = -jitter_half_; k <= jitter_half_; ++k) {
            const double low = (k - 0.5) * grid_ps_ / sigma;
            const double high = (k + 0.5) * grid_ps_ / sigma;
            jitter_weights_.push_back(between(low, high, 0.0, 1.0));
        }
        double sum = 0.0;
        for (double weight : jitter_weights_)
            sum += weight;
        for (double& weight : jitter_weights_)
            weight /= sum;
    } else {
        jitter_weights_.push_back(1.0);
    }
}

Cursors StatisticalEye::cursors(int bank, double phase_ps) const
{
    Cursors result;
    result.main = conditions_.gain * pulse_.at(bank, phase_ps);
    const long first = static_cast<long>(std::ceil(-phase_ps / unit_interval_ps));
    const long last = static_cast<long>(std::floor((pulse_.length_ps() - phase_ps) / unit_interval_ps));
    for (long m = first; m <= last; ++m)
        if (m != 0)
            result.others[static_cast<int>(m)] = conditions_.gain * pulse_.at(bank, phase_ps + m * unit_interval_ps);
    return result;
}

double StatisticalEye::bank_error_rate(int bank, double phase_ps) const
{
    const Cursors found = cursors(bank, phase_ps);
    const double sigma = conditions_.noise_v;
    const double bin = sigma > 0.0 ? sigma / 64.0 : 10e-6;

    // ISI DISTRIBUTION
    // every other symbol's level, -3 to 3 with equal odds, added by convolution; a shift that
    // falls between bins splits its mass between the two, which keeps the mean exact
    std::vector<double> mass{1.0};
    long low = 0;
    std::vector<double> next;
    for (const auto& [distance, volts] : found.others) {
        const double step = volts / 3.0 / bin;
        if (step == 0.0)
            continue;
        const long span = static_cast<long>(std::ceil(3.0 * std::fabs(step))) + 1;
        next.assign(mass.size() + 2 * span, 0.0);
        for (int level : {-3, -1, 1, 3}) {
            const double shift = level * step;
            const long whole = static_cast<long>(std::floor(shift));
            const double fraction = shift - static_cast<double>(whole);
            const std::size_t base = static_cast<std::size_t>(span + whole);
            for (std::size_t j = 0; j < mass.size(); ++j) {
                next[base + j] += 0.25 * (1.0 - fraction) * mass[j];
                next[base + j + 1] += 0.25 * fraction * mass[j];
            }
        }
        low -= span;
        std::size_t begin = 0, end = next.size();
        while (begin < end && next[begin] < rate_floor)
            ++begin;
        while (end > begin && next[end - 1] < rate_floor)
            --end;
        mass.assign(next.begin() + static_cast<long>(begin), next.begin() + static_cast<long>(end));
        low += static_cast<long>(begin);
    }

    // DECISION REGIONS
    // the decoder's level over each interval between the bank's sorted thresholds
    const double* thresholds = &conditions_.thresholds_v[4 * bank];
    std::array<double, 3> sorted = {thresholds[0], thresholds[1], thresholds[2]};
    std::sort(sorted.begin(), sorted.end());
    const double infinity = std::numeric_limits<double>::infinity();
    const std::array<double, 4> lows = {-infinity, sorted[0], sorted[1], sorted[2]};
    const std::array<double, 4> highs = {sorted[0], sorted[1], sorted[2], infinity};
    std::array<int, 4> decided;
    for (int region = 0; region < 4; ++region) {
        const double inside = region == 0 ? sorted[0] - 1.0 : region == 3 ? sorted[2] + 1.0 : 0.5 * (lows[region] + highs[region]);
        decided[region] = decode(thresholds, inside);
    }

    // ERROR RATE
    double total = 0.0;
    for (int level : {-3, -1, 1, 3}) {
        const double mean = level * found.main / 3.0;
        double wrong = 0.0;
        for (std::size_t j = 0; j < mass.size(); ++j) {
            const double volts = mean + static_cast<double>(low + static_cast<long>(j)) * bin;
            double share = 0.0;
            for (int region = 0; region < 4; ++region) {
                if (decided[region] == level || !(highs[region] > lows[region]))
                    continue;
                if (sigma > 0.0 && (lows[region] - volts > tail_reach * sigma || volts - highs[region] > tail_reach * sigma))
                    continue;
                share += between(lows[region], highs[region], volts, sigma);
            }
            wrong += mass[j] * share;
        }
        total += 0.25 * wrong;
    }
    return total;
}

double StatisticalEye::noiseless_rate(long index)
{
    const auto found = noiseless_.find(index);
    if (found != noiseless_.end())
        return found->second;
    const double phase = static_cast<double>(index) * grid_ps_;
    const double rate = 0.5 * (bank_error_rate(0, phase) + bank_error_rate(1, phase));
    noiseless_[index] = rate;
    return rate;
}

double StatisticalEye::jittered_rate(long index)
{
    const auto found = jittered_.find(index);
    if (found != jittered_.end())
        return found->second;
    double rate = 0.0;
    for (long k = -jitter_half_; k <= jitter_half_; ++k)
        rate += jitter_weights_[static_cast<std::size_t>(k + jitter_half_)] * noiseless_rate(index + k);
    jittered_[index] = rate;
    return rate;
}

double StatisticalEye::error_rate(double phase_ps)
{
    const double position = phase_ps / grid_ps_;
    const long index = static_cast<long>(std::floor(position));
    const double fraction = position - static_cast<double>(index);
    const double below = std::log(std::max(jittered_rate(index), rate_floor));
    const double above = std::log(std::max(jittered_rate(index + 1), rate_floor));
    return std::exp((1.0 - fraction) * below + fraction * above);
}

double StatisticalEye::error_rate(const PhaseHistogram& phases, double shift_ps)
{
    double rate = 0.0, weight = 0.0;
    for (const auto& [phase, share] : phases) {
        rate += share * error_rate(phase + shift_ps);
        weight += share;
    }
    return weight > 0.0 ? rate / weight : 1.0;
}

double StatisticalEye::eye_height(double phase_ps) const
{
    double smallest = std::numeric_limits<double>::infinity();
    for (int bank = 0; bank < 2; ++bank) {
        const Cursors found = cursors(bank, phase_ps);
        double spread = 0.0;
        for (const auto& [distance, volts] : found.others)
            spread += std::fabs(volts);
        smallest = std::min(smallest, 2.0 * found.main / 3.0 - 2.0 * spread);
    }
    return smallest;
}

Margin StatisticalEye::margin(const PhaseHistogram& phases, double target, double reach_ps)
{
    Margin result;
    result.open = error_rate(phases) < target;
    if (!result.open) {
        // a closed eye: the centre is the shift with the lowest rate within half a UI
        double best = std::numeric_limits<double>::infinity();
        for (double shift = -0.5 * unit_interval_ps; shift <= 0.5 * unit_interval_ps; shift += grid_ps_) {
            const double rate = error_rate(phases, shift);
            if (rate < best) {
                best = rate;
                result.centre_shift_ps = shift;
            }
        }
        return result;
    }
    for (int side : {-1, 1}) {
        double reached = 0.0;
        for (double shift = grid_ps_; shift <= reach_ps; shift += grid_ps_) {
            if (!(error_rate(phases, side * shift) < target))
                break;
            reached = shift;
        }
        (side < 0 ? result.left_ps : result.right_ps) = reached;
    }
    result.centre_shift_ps = 0.5 * (result.right_ps - result.left_ps);
    return result;
}

}  // namespace alster
