#pragma once

#include <array>
#include <map>
#include <utility>
#include <vector>

#include "parameters.hpp"

namespace alster {

struct EyeConditions {
    double gain = 1.0;
    double noise_v = 1.5e-3;  // rms at the slicer inputs
    double jitter_ps = 0.01 * unit_interval_ps;  // rms random jitter
    std::array<double, slicers> thresholds_v{};  // effective threshold of each slicer
};

// Sampling phase (ps after the decided symbol's launch) and its share of the samples.
using PhaseHistogram = std::vector<std::pair<double, double>>;

struct Cursors {
    double main = 0.0;  // volts for a +3 symbol
    std::map<int, double> others;  // by symbol distance, +1 the symbol before (h1), -1 the one after (h-1)
};

struct Margin {
    bool open = false;  // the error rate at the lock point is under the target
    double left_ps = 0.0;  // how far every phase can move earlier and stay under the target
    double right_ps = 0.0;  // and later
    double centre_shift_ps = 0.0;  // eye centre less the lock point
};

class StatisticalEye {
public:
    StatisticalEye(const Pulse& pulse, const EyeConditions& conditions, double grid_ps = 0.25);

    Cursors cursors(int bank, double phase_ps) const;

    // symbol error rate of one bank at one phase, noise only
    double bank_error_rate(int bank, double phase_ps) const;

    // both banks, with random jitter
    double error_rate(double phase_ps);
    double error_rate(const PhaseHistogram& phases, double shift_ps = 0.0);

    // smallest PAM4 eye of both banks with every cursor at its worst, no noise
    double eye_height(double phase_ps) const;

    Margin margin(const PhaseHistogram& phases, double target = 1e-12, double reach_ps = unit_interval_ps);

private:
    double noiseless_rate(long index);  // both banks at grid point index, memoised
    double jittered_rate(long index);

    Pulse pulse_;
    EyeConditions conditions_;
    double grid_ps_;
    std::vector<double> jitter_weights_;  // on the grid, from -half to +half
    long jitter_half_ = 0;
    std::map<long, double> noiseless_;
    std::map<long, double> jittered_;
};

double gaussian_tail(double z);  // Q(z)

}  // namespace alster
