#pragma once

#include <array>
#include <cstdint>
#include <vector>

#include "parameters.hpp"
#include "statistical.hpp"
#include "training.hpp"

namespace alster {

constexpr double target_rate = 1e-12;
constexpr std::uint64_t noise_seed = 0x5EED;

struct CodeResult {
    int ctle = 0;
    Training training;
    std::array<int, slicers> offsets{};
    EyeConditions eye;
    PhaseHistogram phases;
    double lock_phase_ps = 0.0;
    double rate = 1.0;
    Margin margin;
};

EyeConditions eye_conditions(const Parameters& parameters, const Conditions& conditions, const Codes& codes);

CodeResult evaluate(const Parameters& parameters, int ctle, const std::array<int, slicers>& offsets, const LoopSettings& settings,
                    const Conditions& conditions = Conditions());

double margin_ps(const Margin& margin);  // the smaller side, 0 where the lock point itself fails

// the locked code with the largest margin, then the lowest error rate, then the lowest code; null if none locked
const CodeResult* choose(const std::vector<CodeResult>& results);

double sj_tolerance(const Parameters& parameters, const CodeResult& chosen, const LoopSettings& settings,
                    double step_ui = 0.02, double most_ui = 1.0);

double mean_phase(const PhaseHistogram& phases);

}  // namespace alster
