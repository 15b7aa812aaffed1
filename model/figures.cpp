#include "figures.hpp"

#include <algorithm>
#include <cmath>
#include <map>

#include "link.hpp"

namespace alster {

double mean_phase(const PhaseHistogram& phases)
{
    double sum = 0.0, weight = 0.0;
    for (const auto& [phase, share] : phases) {
        sum += phase * share;
        weight += share;
    }
    return sum / weight;
}

EyeConditions eye_conditions(const Parameters& parameters, const Conditions& conditions, const Codes& codes)
{
    EyeConditions eye;
    eye.gain = conditions.gain;
    eye.noise_v = 1e-3 * conditions.noise_mv;
    eye.jitter_ps = conditions.jitter_ui * unit_interval_ps;
    for (int k = 0; k < slicers; ++k)
        eye.thresholds_v[k] = slicer_threshold(parameters, conditions, codes, k);
    return eye;
}

// CTLE CODE
// trained, locked and judged on the statistical eye at the lock point

CodeResult evaluate(const Parameters& parameters, int ctle, const std::array<int, slicers>& offsets, const LoopSettings& settings,
                    const Conditions& conditions)
{
    CodeResult result;
    result.ctle = ctle;
    result.offsets = offsets;
    Link link(parameters, noise_seed);
    link.set_conditions(conditions);
    result.training = train(link, parameters, ctle, offsets, settings);
    if (!result.training.locked)
        return result;
    result.eye = eye_conditions(parameters, link.conditions(), result.training.codes);
    result.phases = phases_of(parameters, result.training.code_counts, link.reference_ps());
    result.lock_phase_ps = mean_phase(result.phases);
    StatisticalEye eye(parameters.pulse(ctle), result.eye);
    result.rate = eye.error_rate(result.phases);
    result.margin = eye.margin(result.phases, target_rate);
    return result;
}

double margin_ps(const Margin& margin)
{
    return margin.open ? std::min(margin.left_ps, margin.right_ps) : 0.0;
}

namespace {

bool better(const CodeResult& candidate, const CodeResult& best)
{
    const double a = margin_ps(candidate.margin), b = margin_ps(best.margin);
    if (a != b)
        return a > b;
    if (candidate.rate != best.rate)
        return candidate.rate < best.rate;
    return candidate.ctle < best.ctle;
}

}  // namespace

const CodeResult* choose(const std::vector<CodeResult>& results)
{
    const CodeResult* chosen = nullptr;
    for (const CodeResult& result : results)
        if (result.training.locked && (!chosen || better(result, *chosen)))
            chosen = &result;
    return chosen;
}

// SINUSOIDAL JITTER
// The loop is trained without it, then it runs one period of the jitter to settle and four to be
// judged: a tolerated amplitude gives no symbol error and keeps the statistical error rate over
// the phases of those words under the target.

namespace {

bool tolerates(const Parameters& parameters, const CodeResult& chosen, const LoopSettings& settings, double amplitude_ui,
               StatisticalEye& eye)
{
    Link link(parameters, noise_seed);
    TrainingLoop loop(link, parameters, chosen.ctle, chosen.offsets, settings);
    for (int word = 0; word < settings.acquire_words; ++word)
        loop.step();
    Conditions conditions = link.conditions();
    conditions.sj_ui = amplitude_ui;
    link.set_conditions(conditions);
    const long period_words = std::lround(1.0 / (conditions.sj_hz * 1e-12 * word_ps));
    for (long word = 0; word < period_words; ++word)
        loop.step();

    std::map<long, long> bins;
    const double bin_ps = 0.25;
    long errors = 0;
    for (long word = 0; word < 4 * period_words; ++word) {
        const Word bits = loop.step();
        for (int slot = 0; slot < word_symbols; ++slot)
            errors += slot_level(bits, slot) != link.sent()[slot];
        ++bins[std::lround(link.phase_ps()[1] / bin_ps)];
    }
    if (errors > 0)
        return false;
    PhaseHistogram phases;
    for (const auto& [bin, count] : bins)
        phases.emplace_back(bin * bin_ps, static_cast<double>(count));
    return eye.error_rate(phases) < target_rate;
}

}  // namespace

double sj_tolerance(const Parameters& parameters, const CodeResult& chosen, const LoopSettings& settings, double step_ui, double most_ui)
{
    StatisticalEye eye(parameters.pulse(chosen.ctle), chosen.eye);
    double tolerated = 0.0;
    for (int step = 1; step * step_ui <= most_ui + 1e-9; ++step) {
        if (!tolerates(parameters, chosen, settings, step * step_ui, eye))
            break;
        tolerated = step * step_ui;
    }
    return tolerated;
}

}  // namespace alster
