#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <string>
#include <vector>

#include "figures.hpp"
#include "link.hpp"
#include "parameters.hpp"
#include "statistical.hpp"
#include "training.hpp"

using namespace alster;
namespace fs = std::filesystem;

namespace {

int failures = 0;
int checks = 0;
fs::path cases;

void check(bool condition, const std::string& what)
{
    ++checks;
    if (!condition) {
        ++failures;
        std::cout << "FAIL: " << what << "\n";
    }
}

void near(double got, double expected, double tolerance, const std::string& what)
{
    char text[160];
    std::snprintf(text, sizeof text, " (got %.6g, expected %.6g within %.3g)", got, expected, tolerance);
    check(std::fabs(got - expected) <= tolerance, what + text);
}

void fails_with(const std::function<void()>& action, const std::string& words, const std::string& what)
{
    try {
        action();
    } catch (const std::exception& error) {
        const std::string message = error.what();
        check(message.find(words) != std::string::npos, what + ": message '" + message + "' lacks '" + words + "'");
        return;
    }
    check(false, what + ": no error");
}

// PULSES AND PARAMETERS

Pulse shaped(const std::function<double(double)>& shape, double length_ps = 2500.0)
{
    Pulse pulse;
    for (int which = 0; which < 2; ++which)
        for (double t = 0.0; t < length_ps; t += 1.0)
            pulse.bank[which].push_back(shape(t));
    return pulse;
}

// rises linearly over `rise` ps to `peak` volts at `at`, falls linearly over `fall` ps
std::function<double(double)> triangle(double peak, double at, double rise, double fall)
{
    return [=](double t) {
        if (t <= at)
            return std::max(0.0, peak * (1.0 - (at - t) / rise));
        return std::max(0.0, peak * (1.0 - (t - at) / fall));
    };
}

// flat main cursor and a flat h1, so the eye is exact within 10 ps of the peak
std::function<double(double)> plateaus(double main, double h1, double at)
{
    return [=](double t) {
        const double u = t - at;
        if (u < -30.0 || u > 2 * unit_interval_ps - 30.0)
            return 0.0;
        if (u < -10.0)
            return main * (u + 30.0) / 20.0;
        if (u <= 10.0)
            return main;
        if (u < unit_interval_ps - 10.0)
            return main + (h1 - main) * (u - 10.0) / (unit_interval_ps - 20.0);
        if (u <= unit_interval_ps + 10.0)
            return h1;
        return h1 * (2 * unit_interval_ps - 30.0 - u) / (unit_interval_ps - 40.0);
    };
}

Parameters analytic(const Pulse& pulse, double delay_ps = 0.0)
{
    Parameters parameters;
    parameters.folder = "analytic";
    parameters.corner = "analytic";
    parameters.pulses[0] = pulse;
    parameters.sampling = SamplingTable({0, 16, 32, 48}, {delay_ps, delay_ps + 31.25, delay_ps + 62.5, delay_ps + 93.75});
    return parameters;
}

Conditions quiet()
{
    Conditions conditions;
    conditions.noise_mv = 0.0;
    conditions.jitter_ui = 0.0;
    return conditions;
}

// SYMBOLS

void test_prbs_and_gray()
{
    const std::array<int, prbs_period> symbols = prbs7_symbols();
    const int known[16] = {-3, -3, -3, 3, -3, -3, 1, -3, -3, 3, 3, -3, 1, 1, -3, 3};
    for (int k = 0; k < 16; ++k)
        check(symbols[k] == known[k], "PRBS7 symbol " + std::to_string(k) + " from seed 0x7F");
    check(gray_level(1, 0) == 3 && gray_level(1, 1) == 1 && gray_level(0, 1) == -1 && gray_level(0, 0) == -3, "Gray levels");
    check(msb_of(3) == 1 && lsb_of(3) == 0 && msb_of(-1) == 0 && lsb_of(-1) == 1, "bits of a level");
}

// PARAMETER FILES

fs::path scratch(const std::string& name)
{
    const fs::path folder = fs::temp_directory_path() / ("alster_model_test_" + name);
    fs::remove_all(folder);
    fs::create_directories(folder);
    for (const auto& entry : fs::directory_iterator(cases / "model"))
        fs::copy_file(entry.path(), folder / entry.path().filename());
    return folder;
}

void test_reader()
{
    const Parameters parameters = read_parameters((cases / "model").string());
    check(parameters.pulses.size() == 3 && parameters.pulses.count(4) == 1, "three pulse responses, codes 3 to 5");
    check(parameters.corner == "analytic" && parameters.trim == 5, "corner name and trim");
    near(parameters.slicer[0].offset_v, 3.1e-3, 1e-12, "a1 offset");
    near(parameters.slicer[7].offset_v, 3.5e-3, 1e-12, "be offset");
    near(parameters.pulse(4).step_ps, 1.0, 0.0, "pulse resampled to 1 ps");
    near(parameters.pulse(4).at(0, 700.0), 1.283776e-01, 1e-9, "main cursor of code 4, as written");
    near(parameters.pulse(4).at(1, 701.0), 0.5 * (1.282492e-01 + 1.288438e-01), 1e-9, "bank B between two rows");

    const std::map<std::string, std::string> broken = {
        {"pulse_missing_column.txt", "missing column bank_b_v"},
        {"pulse_not_rising.txt", "time does not rise"},
        {"pulse_nan.txt", "not finite"},
        {"pulse_short_row.txt", "2 values under 3 column names"},
        {"pulse_text.txt", "not a number"},
    };
    for (const auto& [name, words] : broken) {
        const fs::path folder = scratch("broken");
        fs::copy_file(cases / "model_broken" / name, folder / "pulse_c4.txt", fs::copy_options::overwrite_existing);
        fails_with([&] { read_parameters(folder.string()); }, words, name);
    }
    const std::map<std::string, std::pair<std::string, std::string>> others = {
        {"sampling.txt", {"sampling_no_code_48.txt", "no instant for code 48"}},
        {"slicers.txt", {"slicers_missing_be.txt", "no row for slicer be"}},
        {"corner.txt", {"corner_no_trim.txt", "no row trim"}},
    };
    for (const auto& [target, entry] : others) {
        const fs::path folder = scratch("broken");
        fs::copy_file(cases / "model_broken" / entry.first, folder / target, fs::copy_options::overwrite_existing);
        fails_with([&] { read_parameters(folder.string()); }, entry.second, entry.first);
    }
    for (const char* name : {"sampling.txt", "slicers.txt", "corner.txt"}) {
        const fs::path folder = scratch("missing");
        fs::remove(folder / name);
        fails_with([&] { read_parameters(folder.string()); }, "missing or unreadable", std::string("without ") + name);
    }
    {
        const fs::path folder = scratch("nopulse");
        for (int code : {3, 4, 5})
            fs::remove(folder / ("pulse_c" + std::to_string(code) + ".txt"));
        fails_with([&] { read_parameters(folder.string()); }, "no pulse_c<N>.txt", "no pulse file");
    }
    fails_with([&] { read_parameters((cases / "no_such_folder").string()); }, "no such parameter folder", "missing folder");
    fails_with([&] { parameters.pulse(6); }, "no pulse response for CTLE code 6", "an uncharacterised code");
}

// SAMPLING TABLE

void test_sampling()
{
    // the ss_hot instants of the sampling bench, as an example of a table that wraps
    const SamplingTable table({0, 16, 32, 48}, {73.6, 102.3, 8.7, 39.8});
    near(table.instant_ps(8), 0.5 * (73.6 + 102.3), 1e-9, "between codes 0 and 16");
    near(table.instant_ps(40), 0.5 * (133.7 + 164.8), 1e-9, "between codes 32 and 48, unwrapped");
    near(table.instant_ps(56), 0.5 * (164.8 + 198.6), 1e-9, "between code 48 and code 0 of the next period");
    near(table.instant_ps(64), 73.6 + 125.0, 1e-9, "code 64 is one period after code 0");
    near(table.instant_ps(-1), 164.8 + 15.0 / 16.0 * (198.6 - 164.8) - 125.0, 1e-9, "code -1 is code 63 of the period before");
    check(table.instant_ps(63) < table.instant_ps(64), "the wrap from 63 to 0 moves later");
    fails_with([] { SamplingTable({0, 16, 16, 48}, {0, 1, 2, 3}); }, "must rise", "repeated code");
    fails_with([] { SamplingTable({0, 16, 32, 48}, {10.0, 50.0, 30.0, 100.0}); }, "within one clock period", "instants that fall back");
}

// THRESHOLDS AND DECISIONS

void test_thresholds()
{
    Parameters parameters = analytic(shaped(triangle(0.06, 1000.0, 30.0, 30.0)));
    parameters.slicer[1].offset_v = 3e-3;
    Conditions conditions;
    conditions.offset_mv[1] = 1.0;
    Codes codes;
    codes.threshold[1] = 10;
    codes.offset[1] = -4;
    near(slicer_threshold(parameters, conditions, codes, 1), 20e-3 - 2e-3 - 4e-3, 1e-12, "threshold from codes and offsets");
    conditions.dac_gain[1] = 1.1;
    near(slicer_threshold(parameters, conditions, codes, 1), 22e-3 - 2e-3 - 4e-3, 1e-12, "threshold with a DAC gain");

    // with the input shorted a2 reads 1 while its offset code is under 6 (3 mV / 0.5 mV)
    Link link(parameters);
    link.set_conditions(quiet());
    Codes shorted;
    shorted.cal = true;
    for (int offset : {5, 7}) {
        shorted.offset[1] = offset;
        const Word word = link.next_word(shorted);
        const int expected = offset < 6 ? 0xFF : 0x00;
        check(word[1] == expected && word[3] == expected && word[5] == expected && word[7] == expected,
              "a2 with the input shorted at offset code " + std::to_string(offset));
        check(word[0] == 0 && word[2] == 0, "bank B's t2 at offset code 0 and no input reads 0");
    }
}

// WORD PACKING

Codes packing_codes()
{
    Codes codes;
    for (int bank = 0; bank < 2; ++bank) {
        codes.threshold[4 * bank + 0] = -20;  // -40 mV
        codes.threshold[4 * bank + 1] = 0;
        codes.threshold[4 * bank + 2] = 20;
        codes.threshold[4 * bank + 3] = 25;  // between +1 (20 mV) and +3 (60 mV)
    }
    return codes;
}

void test_packing()
{
    // no ISI, sampled on the peak: every slot decides its symbol exactly
    Link link(analytic(shaped(triangle(0.06, 1000.0, 30.0, 30.0))));
    link.set_conditions(quiet());
    const Codes codes = packing_codes();
    int wrong = 0;
    for (int w = 0; w < 4; ++w) {
        const Word word = link.next_word(codes);
        for (int j = 0; j < 8; ++j) {
            for (int s = 0; s < 8; ++s) {
                wrong += ((word[s] >> j) & 1) != msb_of(link.sent()[8 * j + s]);
                wrong += ((word[8 + s] >> j) & 1) != lsb_of(link.sent()[8 * j + s]);
            }
            wrong += ((word[16] >> j) & 1) != (link.sent()[8 * j + 5] == 3);
            wrong += ((word[17] >> j) & 1) != (link.sent()[8 * j + 4] == 3);
        }
        near(link.phase_ps()[1], 1000.0, 1e-6, "slot 1 sampled on the peak");
    }
    check(wrong == 0, "din[8s+j] holds the symbol doc/interface.rst names (" + std::to_string(wrong) + " wrong bits)");

    // a2's offset raised by 100 mV forces bank A's MSBs, and only the odd slots'
    Conditions conditions = quiet();
    conditions.offset_mv[1] = 100.0;
    link.set_conditions(conditions);
    const Word word = link.next_word(codes);
    int odd = 0, even = 0;
    for (int j = 0; j < 8; ++j)
        for (int s = 0; s < 8; ++s) {
            const int msb = (word[s] >> j) & 1;
            if (s % 2)
                odd += msb;
            else
                even += msb != msb_of(link.sent()[8 * j + s]);
        }
    check(odd == 32 && even == 0, "bank A decides the odd slots, bank B the even ones");

    // the error streams come from the error slicer of their own bank
    conditions = quiet();
    conditions.offset_mv[7] = 200.0;
    link.set_conditions(conditions);
    const Word forced = link.next_word(codes);
    int e0_wrong = 0;
    for (int j = 0; j < 8; ++j)
        e0_wrong += ((forced[16] >> j) & 1) != (link.sent()[8 * j + 5] == 3);
    check(forced[17] == 0xFF && e0_wrong == 0, "e1 is bank B's error slicer, e0 bank A's");
}

// cal passes its share of the input to the slicers, none by default
void test_cal_share()
{
    Link link(analytic(shaped(triangle(0.06, 1000.0, 30.0, 30.0))));
    Codes codes = packing_codes();
    codes.cal = true;
    Conditions conditions = quiet();

    conditions.cal_share = 1.0;
    link.set_conditions(conditions);
    Word word = link.next_word(codes);
    int wrong = 0;
    for (int j = 0; j < 8; ++j)
        for (int s = 0; s < 8; ++s)
            wrong += ((word[s] >> j) & 1) != msb_of(link.sent()[8 * j + s]);
    check(wrong == 0, "a share of 1 decides as without cal (" + std::to_string(wrong) + " wrong MSBs)");

    // +3 at half its 60 mV stays under the 50 mV error threshold
    conditions.cal_share = 0.5;
    link.set_conditions(conditions);
    word = link.next_word(codes);
    int threes = 0;
    for (int j = 0; j < 8; ++j)
        threes += link.sent()[8 * j + 5] == 3;
    check(threes > 0 && word[16] == 0, "a share of 0.5 keeps +3 under the error threshold");

    // no input: every slot reads -1
    link.set_conditions(quiet());
    word = link.next_word(codes);
    int other = 0;
    for (int s = 0; s < 8; ++s)
        other += word[s] != 0 || word[8 + s] != 0xFF;
    check(Conditions().cal_share == 0.0 && other == 0, "the default share gives the slicers no input");
}

// STATISTICAL EYE

void test_gaussian_tail()
{
    // no ISI, thresholds at 0 and 2/3 of the outer level: every inner level has the distance
    // p0/3 on both sides and the outer ones on one side, so SER = 1.5 Q(p0 / 3 sigma)
    const Pulse pulse = shaped(triangle(0.06, 1000.0, 30.0, 30.0));
    EyeConditions conditions;
    conditions.noise_v = 3e-3;
    conditions.jitter_ps = 0.0;
    conditions.thresholds_v = {-0.04, 0.0, 0.04, 0.06, -0.04, 0.0, 0.04, 0.06};
    StatisticalEye eye(pulse, conditions);
    const double expected = 0.75 * std::erfc((0.02 / 0.003) / std::sqrt(2.0));
    near(eye.bank_error_rate(0, 1000.0) / expected, 1.0, 1e-3, "Gaussian tail at p0/3 (bank A)");
    near(eye.bank_error_rate(1, 1000.0) / expected, 1.0, 1e-3, "Gaussian tail at p0/3 (bank B)");
    near(eye.error_rate(1000.0) / expected, 1.0, 1e-3, "both banks, no jitter");

    // thresholds moved by their budgeted error in either direction give the same rate
    conditions.thresholds_v = {-0.04, 0.005, 0.04, 0.06, -0.04, -0.005, 0.04, 0.06};
    StatisticalEye shifted(pulse, conditions);
    const double one_side = 0.25 * (0.5 * std::erfc((0.02 / 0.003) / std::sqrt(2.0)) * 3 + 0.5 * std::erfc((0.015 / 0.003) / std::sqrt(2.0)) +
                                    0.5 * std::erfc((0.025 / 0.003) / std::sqrt(2.0)) + 0.5 * std::erfc((0.02 / 0.003) / std::sqrt(2.0)) * 2 +
                                    0.5 * std::erfc((0.02 / 0.003) / std::sqrt(2.0)));
    near(shifted.bank_error_rate(0, 1000.0) / one_side, 1.0, 1e-3, "t2 5 mV high (bank A)");
    near(shifted.bank_error_rate(1, 1000.0) / one_side, 1.0, 1e-3, "t2 5 mV low (bank B)");
}

void test_eye_height()
{
    EyeConditions conditions;
    conditions.noise_v = 0.0;
    conditions.jitter_ps = 0.0;
    for (double h1 : {0.015, -0.015}) {
        StatisticalEye eye(shaped(plateaus(0.15, h1, 1000.0)), conditions);
        const Cursors cursors = eye.cursors(0, 1000.0);
        near(cursors.main, 0.15, 1e-12, "main cursor");
        near(cursors.others.at(1), h1, 1e-12, "h1 is the symbol before");
        near(cursors.others.at(-1), 0.0, 1e-12, "h-1 is the symbol after");
        near(eye.eye_height(1000.0), 2 * 0.15 / 3 - 2 * 0.015, 1e-9, "eye height 2 h0 / 3 - 2 |h1|");
    }

    // the smaller bank in both orders
    for (int small : {0, 1}) {
        Pulse pulse = shaped(plateaus(0.15, 0.015, 1000.0));
        pulse.bank[small] = shaped(plateaus(0.15, 0.03, 1000.0)).bank[small];
        StatisticalEye eye(pulse, conditions);
        near(eye.eye_height(1000.0), 2 * 0.15 / 3 - 2 * 0.03, 1e-9, "the smaller eye, bank " + std::to_string(small));
    }
}

void test_margin()
{
    // the smaller side in both orders: a symmetric eye with the lock point 5 ps off its centre
    const Pulse pulse = shaped(triangle(0.12, 1000.0, 50.0, 50.0));
    EyeConditions conditions;
    conditions.thresholds_v = {-0.08, 0.0, 0.08, 0.12, -0.08, 0.0, 0.08, 0.12};
    StatisticalEye eye(pulse, conditions);
    const Margin centred = eye.margin({{1000.0, 1.0}});
    check(centred.open, "the eye is open at its centre");
    near(centred.left_ps, centred.right_ps, 0.26, "a symmetric eye has equal sides");
    for (double offset : {5.0, -5.0}) {
        const Margin margin = eye.margin({{1000.0 + offset, 1.0}});
        const double smaller = std::min(margin.left_ps, margin.right_ps);
        near(smaller, centred.right_ps - 5.0, 0.26, "the smaller side with the lock " + std::to_string(offset) + " ps off");
        near(offset > 0 ? margin.right_ps : margin.left_ps, smaller, 0.0, "the side towards the offset is the smaller");
        near(margin.centre_shift_ps, -offset, 0.26, "the eye centre against the lock point");
    }

    // a histogram of two codes closes the eye by their spread
    const Margin spread = eye.margin({{997.0, 1.0}, {1003.0, 1.0}});
    near(std::min(spread.left_ps, spread.right_ps), centred.right_ps - 3.0, 0.26, "histogram of two phases 6 ps apart");
}

// MUELLER-MULLER LOCK

double locked_phase(const Pulse& pulse, double delay_ps, long* range = nullptr, bool clean = true)
{
    const Parameters parameters = analytic(pulse, delay_ps);
    LoopSettings settings;
    settings.start_code = 0;
    std::array<int, slicers> offsets{};
    Link link(parameters);
    const Training training = train(link, parameters, 0, offsets, settings);
    check(training.locked, "the loop locks: " + training.failure);
    check(!clean || training.symbol_errors == 0, "no symbol error in lock (" + std::to_string(training.symbol_errors) + " of " +
                                           std::to_string(training.symbols) + ")");
    if (range)
        *range = training.code_range;
    return mean_phase(phases_of(parameters, training.code_counts, link.reference_ps()));
}

void test_lock()
{
    long range = 0;
    for (double delay : {0.0, 17.0, 40.0}) {
        const double phase = locked_phase(shaped(triangle(0.2, 1000.0, 70.0, 70.0)), delay, &range);
        near(phase, 1000.0, 2.0, "a symmetric pulse locks at its peak (path delay " + std::to_string(delay) + " ps)");
        check(range <= 8, "limit cycle of the symmetric pulse: " + std::to_string(range) + " codes");
    }

    // h-1 = h1 where 1 - (62.5 - d) / 45 = 1 - (62.5 + d) / 90, so d = 62.5 / 3 after the peak
    // the steep sides move h-1 by 4.4 mV a ps, so the limit cycle gives a few symbol errors
    const double after = locked_phase(shaped(triangle(0.2, 1000.0, 45.0, 90.0)), 0.0, nullptr, false);
    near(after, 1000.0 + unit_interval_ps / 3.0, 2.0, "rising over 45 ps and falling over 90 ps");
    const double before = locked_phase(shaped(triangle(0.2, 1000.0, 90.0, 45.0)), 0.0, nullptr, false);
    near(before, 1000.0 - unit_interval_ps / 3.0, 2.0, "rising over 90 ps and falling over 45 ps");
}

void test_offset_calibration()
{
    Parameters parameters = analytic(shaped(triangle(0.2, 1000.0, 70.0, 70.0)));
    // offsets on whole trim steps, so the bisection ends on the step or one above it and the
    // nearer of the two must be the step itself
    const int steps[slicers] = {6, -5, 2, -8, -3, 1, 7, 24};
    for (int k = 0; k < slicers; ++k)
        parameters.slicer[k].offset_v = steps[k] * 0.5e-3;
    Link link(parameters);
    const std::array<int, slicers> found = calibrate_offsets(link, parameters, 0);
    for (int k = 0; k < slicers; ++k)
        check(found[k] == steps[k], std::string("offset code of ") + slicer_names[k] + ": " + std::to_string(found[k]) + " for " +
                                        std::to_string(steps[k]));

    parameters.slicer[2].offset_v = 40e-3;
    Link beyond(parameters);
    fails_with([&] { calibrate_offsets(beyond, parameters, 0); }, "a3: no offset code", "an offset beyond the trim");
    parameters.slicer[2].offset_v = -40e-3;
    Link below(parameters);
    fails_with([&] { calibrate_offsets(below, parameters, 0); }, "a3: no offset code", "an offset beyond the trim, negative");
}

// LOOP TIMING

// a receiver that returns scripted words and records the interpolator code of each
class Scripted : public Receiver {
public:
    explicit Scripted(std::function<bool(long)> voting) : voting_(std::move(voting)) {}

    Word next_word(const Codes& codes) override
    {
        const long index = static_cast<long>(codes_.size());
        codes_.push_back(codes.pi);
        Word word{};
        if (!voting_(index))
            return word;  // every slot at -3, no vote
        // bank A's error slots at +3 with the error bit high, the symbol before at +3 and the
        // one after at -3: one early vote each; bank B's error slots see +3 on both sides
        for (int j = 0; j < 8; ++j) {
            for (int slot : {8 * j + 3, 8 * j + 4, 8 * j + 5})
                word[slot % 8] |= static_cast<std::uint8_t>(1U << (slot / 8));
            word[16] |= static_cast<std::uint8_t>(1U << j);
        }
        return word;
    }

    void set_conditions(const Conditions&) override {}
    const std::vector<int>& codes() const { return codes_; }

private:
    std::function<bool(long)> voting_;
    std::vector<int> codes_;
};

LoopSettings loop_settings(int threshold, int fast)
{
    LoopSettings settings;
    settings.latency_words = 2;
    settings.update_words = 3;
    settings.threshold_votes = threshold;
    settings.fast_words = fast;
    return settings;
}

std::vector<int> loop_codes(const std::function<bool(long)>& voting, int words, const LoopSettings& settings)
{
    const Parameters parameters = analytic(shaped(triangle(0.2, 1000.0, 60.0, 60.0)));
    Scripted receiver(voting);
    TrainingLoop loop(receiver, parameters, 0, {}, settings);
    for (int w = 0; w < words; ++w)
        loop.step();
    return receiver.codes();
}

void test_loop_timing()
{
    // eight early votes a word; the votes of word w move the code of word w + 3
    const std::vector<int> every = loop_codes([](long) { return true; }, 12, loop_settings(8, 0));
    check(every == std::vector<int>({0, 0, 0, 0, 0, 1, 1, 1, 2, 2, 2, 3}),
          "early votes in every word step the code from word 5 on, one step every 3 words");

    // words 3 and 4 were sampled before the step that word 2 made, so they do not count
    const std::vector<int> stale = loop_codes([](long w) { return w >= 2 && w <= 4; }, 12, loop_settings(8, 0));
    check(stale == std::vector<int>({0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 1}), "the D words after a step are not counted");

    // with a threshold of 16, words 2 and 7 together move the code, because the sum is kept
    // while it holds
    const std::vector<int> kept = loop_codes([](long w) { return w == 2 || w == 7; }, 12, loop_settings(16, 0));
    check(kept == std::vector<int>({0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1}), "the sum is kept while the code holds");
    const std::vector<int> short_sum = loop_codes([](long w) { return w == 2; }, 12, loop_settings(16, 0));
    check(short_sum == std::vector<int>(12, 0), "a sum under the threshold holds the code");

    // a threshold of 1 for the first 6 words, then one out of reach
    const std::vector<int> fast = loop_codes([](long) { return true; }, 12, loop_settings(64, 6));
    check(fast == std::vector<int>({0, 0, 0, 0, 0, 1, 1, 1, 2, 2, 2, 2}), "the fast start steps at a threshold of 1, then holds");

    LoopSettings settings;
    settings.update_words = 2;
    const Parameters parameters = analytic(shaped(triangle(0.2, 1000.0, 60.0, 60.0)));
    Scripted receiver([](long) { return false; });
    fails_with([&] { TrainingLoop(receiver, parameters, 0, {}, settings); }, "latency plus one", "N of D");
    settings.update_words = 5;
    fails_with([&] { TrainingLoop(receiver, parameters, 0, {}, settings); }, "latency plus one", "N of 5");
    settings.update_words = 3;
    settings.threshold_votes = 0;
    fails_with([&] { TrainingLoop(receiver, parameters, 0, {}, settings); }, "at least 1", "threshold of 0");
}

void test_lock_detector()
{
    // a held code is locked after the fast start and lock_periods + 1 periods, a ramp never
    const Parameters parameters = analytic(shaped(triangle(0.2, 1000.0, 60.0, 60.0)));
    LoopSettings settings = loop_settings(8, 30);
    settings.lock_periods = 20;
    Scripted held([](long) { return false; });
    TrainingLoop holding(held, parameters, 0, {}, settings);
    int first = -1;
    for (int w = 0; w < 200 && first < 0; ++w) {
        holding.step();
        if (holding.locked())
            first = w;
    }
    check(first == 30 + 3 * 21 - 1, "a held code locks after 30 + 3 x 21 words, not " + std::to_string(first + 1));

    Scripted ramp([](long) { return true; });
    TrainingLoop ramping(ramp, parameters, 0, {}, settings);
    bool locked = false;
    for (int w = 0; w < 600; ++w) {
        ramping.step();
        locked = locked || ramping.locked();
    }
    check(!locked, "a code that steps every 3 words never locks");
}

void test_drift_continuity()
{
    // a change of drift rate turns the phase ramp without a step; the ramp from the absolute
    // word count would jump by 2 x 100 words x 1e-3 UI here
    const Parameters parameters = analytic(shaped(triangle(0.2, 1000.0, 60.0, 60.0)));
    Link link(parameters);
    Conditions conditions = quiet();
    Codes codes;
    codes.pi = 20;
    link.next_word(codes);
    conditions.drift_ui_per_word = 1e-3;
    link.set_conditions(conditions);
    double last = 0.0;
    for (int w = 0; w < 100; ++w) {
        link.next_word(codes);
        last = link.phase_ps()[1];
    }
    conditions.drift_ui_per_word = -1e-3;
    link.set_conditions(conditions);
    link.next_word(codes);
    // up by 63/64 of a word's drift to the start of the word, down by 1/64 to slot 1
    near(link.phase_ps()[1] - last, 1e-3 * unit_interval_ps * (1.0 - 2.0 / word_symbols), 1e-9,
         "phase step at a change of drift rate");
}

// CTLE CODE

void test_choice()
{
    // the better equalised code wins in both orders
    const Pulse good = shaped(triangle(0.2, 1000.0, 66.0, 66.0));
    const Pulse poor = shaped(triangle(0.2, 1000.0, 69.0, 69.0));
    for (int order = 0; order < 2; ++order) {
        Parameters parameters = analytic(good);
        parameters.pulses[3] = order ? good : poor;
        parameters.pulses[5] = order ? poor : good;
        std::vector<CodeResult> results;
        LoopSettings settings;
        for (int code : {3, 5})
            results.push_back(evaluate(parameters, code, {}, settings));
        const CodeResult* chosen = choose(results);
        check(chosen && chosen->ctle == (order ? 3 : 5), "the code with the larger margin, order " + std::to_string(order));
        check(chosen && chosen->rate < 1e-12, "the chosen code's error rate");
        check(margin_ps(results[order ? 1 : 0].margin) > 0.0, "the poorer code still has a margin, order " + std::to_string(order));
    }
    std::vector<CodeResult> none(2);
    check(choose(none) == nullptr, "no code chosen when none locks");
}

void test_unlocked()
{
    // a pulse that no phase can open leaves the code walking or the levels at the rail
    Parameters parameters = analytic(shaped(triangle(0.2, 1000.0, 200.0, 200.0)));
    Link link(parameters);
    LoopSettings settings;
    const Training training = train(link, parameters, 0, {}, settings);
    check(!training.locked && !training.failure.empty(), "a closed eye does not lock: " + training.failure);
}

// STATISTICAL AGAINST TIME-DOMAIN

void test_agreement()
{
    // at 12 mV of noise the rate is high enough to count: the estimate must match the count
    const Parameters parameters = read_parameters((cases / "model").string());
    Conditions conditions;
    conditions.noise_mv = 12.0;
    Codes codes;
    codes.ctle = 4;
    codes.pi = 10;
    codes.threshold = {-43, 0, 43, 64, -43, 0, 43, 64};
    Link link(parameters);
    link.set_conditions(conditions);
    long errors = 0, symbols = 0;
    for (int w = 0; w < 4000; ++w) {
        const Word word = link.next_word(codes);
        for (int slot = 0; slot < word_symbols; ++slot, ++symbols)
            errors += slot_level(word, slot) != link.sent()[slot];
    }
    StatisticalEye eye(parameters.pulse(4), eye_conditions(parameters, conditions, codes));
    const double estimate = eye.error_rate({{link.phase_ps()[1], 1.0}});
    check(errors > 150, "enough errors to compare: " + std::to_string(errors));
    near(static_cast<double>(errors) / static_cast<double>(symbols) / estimate, 1.0, 0.15, "counted errors against the estimate");
}

// WAVEFORM

void test_waveform()
{
    const Pulse pulse = shaped(triangle(0.06, 1000.0, 30.0, 30.0));
    const std::vector<int> symbols = {3, -1, 1};
    near(superposed(pulse, symbols, 0, 1000.0), 0.06, 1e-12, "first symbol at its peak");
    near(superposed(pulse, symbols, 0, 1000.0 + unit_interval_ps), -0.02, 1e-12, "second symbol at -1");
    near(superposed(pulse, symbols, 1, 1000.0 + 2 * unit_interval_ps), 0.02, 1e-12, "third symbol at +1");
    near(superposed(pulse, symbols, 0, 1000.0 + 0.5 * unit_interval_ps), 0.0, 1e-12, "between symbols, no overlap");
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::cerr << "usage: model_test CASES_FOLDER\n";
        return 2;
    }
    cases = argv[1];
    const std::pair<const char*, void (*)()> tests[] = {
        {"prbs and gray", test_prbs_and_gray},
        {"reader", test_reader},
        {"sampling", test_sampling},
        {"thresholds", test_thresholds},
        {"packing", test_packing},
        {"cal share", test_cal_share},
        {"gaussian tail", test_gaussian_tail},
        {"eye height", test_eye_height},
        {"margin", test_margin},
        {"lock", test_lock},
        {"offset calibration", test_offset_calibration},
        {"loop timing", test_loop_timing},
        {"lock detector", test_lock_detector},
        {"drift continuity", test_drift_continuity},
        {"choice", test_choice},
        {"unlocked", test_unlocked},
        {"agreement", test_agreement},
        {"waveform", test_waveform},
    };
    for (const auto& [name, test] : tests) {
        const int before = failures;
        try {
            test();
        } catch (const std::exception& error) {
            ++failures;
            std::cout << "FAIL: " << name << " threw: " << error.what() << "\n";
        }
        std::cout << (failures == before ? "ok   " : "FAIL ") << name << "\n";
    }
    std::cout << checks << " checks, " << failures << " failed\n";
    return failures ? 1 : 0;
}
