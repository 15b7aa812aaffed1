#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "lane_bench.hpp"
#include "link.hpp"
#include "measure.hpp"
#include "parameters.hpp"
#include "training.hpp"
#include "verilated.h"

using namespace logic_bench;

namespace {

constexpr int default_ctle = 4;
constexpr long bring_up_limit_words = 60000;
constexpr long poll_words = 128;
constexpr std::uint32_t case_step_timeout = 20000;  // pclk cycles, about 100,000 words
const std::array<const char*, 4> roles = {"t1", "t2", "t3", "error"};

struct Options {
    std::string command;
    std::string params;
    std::string corner;
    std::string out;
    std::string trace;
    std::vector<std::string> only;
    int ctle = default_ctle;
};

// REPORT

class Report {
public:
    explicit Report(std::string name) : name_(std::move(name)) {}

    bool check(bool passed, const std::string& what)
    {
        std::cout << (passed ? "PASS " : "FAIL ") << name_ << ": " << what << "\n";
        if (!passed)
            ++failures_;
        return passed;
    }

    void note(const std::string& what) { std::cout << "     " << name_ << ": " << what << "\n"; }
    int failures() const { return failures_; }
    const std::string& name() const { return name_; }

private:
    std::string name_;
    int failures_ = 0;
};

std::string format(const char* pattern, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

std::string mv(double volts)
{
    return format("%.2f mV", 1e3 * volts);
}

// SET-UP

struct Setup {
    alster::Conditions conditions;
    BenchSettings bench;
    int ctle = default_ctle;
    int start_code = -1;  // interpolator code before the loop starts, by override
    int cdr_words = 0;  // N over APB, 0 for the reset value
    bool defaults = false;  // every timing register at its reset value
};

void prepare(LaneBench& bench, const Setup& setup)
{
    bench.link().set_conditions(setup.conditions);
    bench.reset();
    bench.write(control_address, 0);
    bench.write(lane_address, static_cast<std::uint32_t>(bench.parameters().trim) |
                                  static_cast<std::uint32_t>(setup.ctle) << 4);
    if (!setup.defaults) {
        bench.write(bias_wait_address, 64);
        bench.write(step_timeout_address, case_step_timeout);
    }
    if (setup.cdr_words)
        bench.write(cdr_address, (bench.read(cdr_address) & ~7U) | static_cast<std::uint32_t>(setup.cdr_words));
    if (setup.start_code >= 0) {
        bench.write(pi_address, static_cast<std::uint32_t>(setup.start_code) | 1U << 8);
        bench.run_words(32);
        bench.write(pi_address, static_cast<std::uint32_t>(setup.start_code));
    }
    bench.write(control_address, 1);
}

// words from here to MISSION or FAULT, or the limit
long bring_up(LaneBench& bench, Status& status, long limit = bring_up_limit_words)
{
    const long start = bench.words();
    status = bench.status();
    while (bench.words() - start < limit && status.state != state_mission && status.state != state_fault) {
        bench.run_words(poll_words);
        status = bench.status();
    }
    return bench.words() - start;
}

bool reach_mission(LaneBench& bench, Report& report, long limit = bring_up_limit_words)
{
    Status status;
    const long words = bring_up(bench, status, limit);
    return report.check(status.state == state_mission,
                        "MISSION after " + std::to_string(words) + " words (state " + std::to_string(status.state) +
                            ", fault " + std::to_string(status.fault) + ")");
}

// PRBS errors over a number of words in mission: the RTL's checker, the PRBS7 rule on dout,
// and the lane's own decisions against the symbols sent
struct Errors {
    std::uint32_t counted = 0;
    long rule_bits = 0;
    long rule_violations = 0;
    long symbols = 0;
    long symbol_errors = 0;
    bool sync = false;
    bool aligned = false;
};

void start_counting(LaneBench& bench)
{
    bench.write(control_address, 1U | 1U << 2);
    bench.dout_check().restart();
    bench.count_errors(true);
}

Errors stop_counting(LaneBench& bench)
{
    Errors errors;
    errors.counted = bench.read(errors_address);
    const Status status = bench.status();
    errors.sync = status.prbs_sync;
    errors.aligned = status.aligned;
    errors.rule_bits = bench.dout_check().bits_checked();
    errors.rule_violations = bench.dout_check().violations();
    errors.symbols = bench.lane_symbols();
    errors.symbol_errors = bench.lane_symbol_errors();
    bench.count_errors(false);
    return errors;
}

void check_errors(Report& report, const Errors& errors, long words)
{
    report.check(errors.counted == 0 && errors.sync,
                 "PRBS7 checker: " + std::to_string(errors.counted) + " bit errors over " + std::to_string(words) +
                     " words (" + std::to_string(words * 128) + " bits), sync " + (errors.sync ? "held" : "lost"));
    report.check(errors.rule_bits > 100 * words && errors.rule_violations == 0,
                 "dout against the PRBS7 rule: " + std::to_string(errors.rule_violations) + " violations in " +
                     std::to_string(errors.rule_bits) + " bits");
    report.check(errors.symbols > 0 && errors.symbol_errors == 0,
                 "lane decisions: " + std::to_string(errors.symbol_errors) + " symbol errors in " +
                     std::to_string(errors.symbols) + " symbols");
}

// THRESHOLDS
// Each slicer's effective threshold (the input at which it reads 1 half the time) against its
// target: 0 and +-2/3 of the outer level for the data slicers, the outer level for the error
// slicer. The outer level is the median +3 input at the bank's mean sampling phase.

struct PhaseAverage {
    std::array<double, 2> sum{};
    long words = 0;
    CodeTrack codes;

    void add(const LaneBench& bench)
    {
        for (int bank = 0; bank < 2; ++bank)
            sum[bank] += bank_phase_ps(bench.link(), bank);
        ++words;
        codes.add(bench.codes().pi);
    }

    double phase(int bank) const { return sum[bank] / static_cast<double>(words); }
};

struct Thresholds {
    std::array<double, alster::slicers> effective{};
    std::array<double, alster::slicers> target{};
    std::array<double, 2> level{};
};

Thresholds thresholds(LaneBench& bench, const PhaseAverage& phases, const alster::Conditions& conditions, int ctle)
{
    if (phases.words == 0)
        throw MeasureError("no word to take the sampling phase from");
    Thresholds result;
    for (int bank = 0; bank < 2; ++bank) {
        result.level[bank] = outer_level_v(bench.link(), ctle, bank, phases.phase(bank), conditions.gain);
        const std::array<double, 4> share = {-2.0 / 3.0, 0.0, 2.0 / 3.0, 1.0};
        for (int role = 0; role < 4; ++role)
            result.target[4 * bank + role] = share[role] * result.level[bank];
    }
    for (int k = 0; k < alster::slicers; ++k)
        result.effective[k] = alster::slicer_threshold(bench.parameters(), conditions, bench.codes(), k);
    return result;
}

double check_thresholds(Report& report, const Thresholds& found, double limit_v)
{
    double worst = 0.0;
    std::string text;
    for (int k = 0; k < alster::slicers; ++k) {
        const double error = found.effective[k] - found.target[k];
        worst = std::max(worst, std::fabs(error));
        text += std::string(k ? ", " : "") + alster::slicer_names[k] + " " + format("%+.2f", 1e3 * error);
    }
    report.note("outer level " + mv(found.level[0]) + " (A), " + mv(found.level[1]) + " (B); threshold errors (mV) " + text);
    report.check(worst <= limit_v, "worst threshold error " + mv(worst) + " within " + mv(limit_v));
    return worst;
}

// register and pin codes agree, and the trims of the registers are those on the pins
void check_registers(LaneBench& bench, Report& report)
{
    // the tracked thresholds may move a code while the status crosses to pclk
    int differ = 0;
    for (int k = 0; k < alster::slicers; ++k) {
        const std::uint32_t value = bench.read(slicer_address + 4 * k);
        const int threshold = static_cast<std::int8_t>(value & 0xFF);
        const int offset = static_cast<int>((value >> 8) & 0x7F) - ((value >> 14) & 1U ? 128 : 0);
        differ += std::abs(threshold - bench.codes().threshold[k]) > 1 || offset != bench.codes().offset[k];
    }
    report.check(differ == 0 && bench.pin_mismatches() == 0,
                 "SLICER registers against the pins (trims exact, thresholds within one code): " + std::to_string(differ) +
                     " slicers differ; interpolator pins against pi_code: " + std::to_string(bench.pin_mismatches()) +
                     " words differ");
    report.check(bench.blind_words() == 0,
                 std::to_string(bench.blind_words()) + " words at an uncharacterised CTLE code after calibration began");
}

// CASES

using Case = std::function<void(const alster::Parameters&, Report&, const Options&)>;

// one line a word: interpolator code, bank A's error level and a3's threshold from the pins
void trace_line(std::ofstream& trace, const LaneBench& lane)
{
    const auto& codes = lane.codes();
    const auto& steps = lane.parameters().slicer;
    char line[96];
    std::snprintf(line, sizeof line, "%ld %d %.3f %.3f %d\n", lane.words(), codes.pi,
                  1e3 * steps[3].threshold_step_v * codes.threshold[3],
                  1e3 * steps[2].threshold_step_v * codes.threshold[2], codes.cal ? 1 : 0);
    trace << line;
}

// (a) reset to MISSION with every register at its reset value, then PRBS7 in mission
void bring_up_case(const alster::Parameters& parameters, Report& report, const Options& options)
{
    Setup setup;
    setup.defaults = true;
    LaneBench bench(parameters, setup.bench);
    std::ofstream trace;
    const bool tracing = !options.trace.empty();
    if (tracing) {
        trace.open(options.trace);
        if (!trace)
            throw std::runtime_error(options.trace + ": cannot be written");
        trace << "word pi error_level_a_mv threshold_a3_mv cal\n";
        bench.on_word([&trace](const LaneBench& lane) { trace_line(trace, lane); });
    }
    prepare(bench, setup);
    if (!reach_mission(bench, report))
        return;
    const long words = 20000;
    PhaseAverage phases;
    bench.on_word([&phases, &trace, tracing](const LaneBench& lane) {
        phases.add(lane);
        if (tracing)
            trace_line(trace, lane);
    });
    start_counting(bench);
    bench.run_words(words);
    check_errors(report, stop_counting(bench), words);
    report.note("lock code " + std::to_string(phases.codes.mode()) + ", " + std::to_string(phases.codes.span()) +
                " codes peak to peak in mission: " + describe(phases.codes));
    check_thresholds(report, thresholds(bench, phases, setup.conditions, setup.ctle), 10e-3);
    check_registers(bench, report);
    bench.on_word(nullptr);
    trace.close();
    if (tracing && !trace)
        throw std::runtime_error(options.trace + ": write failed");
}

// (b) an offset beyond the trim range on two slicers
void offset_range_case(const alster::Parameters& parameters, Report& report, const Options&)
{
    Setup setup;
    setup.conditions.offset_mv[1] = 40.0;  // a2
    setup.conditions.offset_mv[7] = -36.0;  // be
    LaneBench bench(parameters, setup.bench);
    prepare(bench, setup);
    Status status;
    const long words = bring_up(bench, status);
    report.check(status.state == state_fault && status.fault == 5,
                 "state " + std::to_string(status.state) + ", fault " + std::to_string(status.fault) + " after " +
                     std::to_string(words) + " words (FAULT, OFFSET_RANGE expected)");
    report.check(status.cal_fault == 0x82, "calibration fault mask " + std::to_string(status.cal_fault) + " (130: a2 and be expected)");
    report.check(bench.codes().offset[1] == 63 && bench.codes().offset[7] == -63,
                 "a2 trim " + std::to_string(bench.codes().offset[1]) + ", be trim " +
                     std::to_string(bench.codes().offset[7]) + " (63 and -63 expected)");
}

// each slicer's trim code against its offset, preamplifier and condition together, in steps
void check_trims(Report& report, const alster::Parameters& parameters, const alster::Conditions& conditions,
                 const alster::Codes& codes, double limit_steps)
{
    int worst_slicer = 0;
    double worst = 0.0;
    std::string text;
    for (int k = 0; k < alster::slicers; ++k) {
        const auto& steps = parameters.slicer[k];
        const double offset_v = steps.offset_v + 1e-3 * conditions.offset_mv[k];
        const double error = codes.offset[k] - offset_v / steps.trim_step_v;
        text += std::string(k ? ", " : "") + alster::slicer_names[k] + " " + std::to_string(codes.offset[k]) +
                format(" (%.2f)", offset_v / steps.trim_step_v);
        if (std::fabs(error) > worst) {
            worst = std::fabs(error);
            worst_slicer = k;
        }
    }
    report.note("trim codes (true offset in steps): " + text);
    report.check(worst <= limit_steps, "worst trim " + format("%.2f", worst) + " steps from the true offset (" +
                                           alster::slicer_names[worst_slicer] + "), within " +
                                           format("%.0f", limit_steps) + (limit_steps == 1.0 ? " step" : " steps"));
}

// (c) t1 and t3 of opposite sign, and t3 under 1 mV, with noise on
void offset_search_case(const alster::Parameters& parameters, Report& report, const Options&)
{
    Setup setup;
    setup.conditions.noise_mv = 1.5;
    setup.conditions.offset_mv = {12.0, -5.0, -9.0, 7.0, -14.0, 3.0, 0.6, -20.0};
    LaneBench bench(parameters, setup.bench);
    prepare(bench, setup);
    if (!reach_mission(bench, report))
        return;
    check_trims(report, parameters, setup.conditions, bench.codes(), 1.0);
    start_counting(bench);
    bench.run_words(4000);
    check_errors(report, stop_counting(bench), 4000);
}

// (d) DAC gains 5 % apart between each outer data slicer and its error slicer
void dac_gain_case(const alster::Parameters& parameters, Report& report, const Options&)
{
    Setup setup;
    setup.conditions.dac_gain = {0.95, 1.0, 1.05, 1.0, 1.025, 1.0, 0.975, 0.975};
    LaneBench bench(parameters, setup.bench);
    prepare(bench, setup);
    if (!reach_mission(bench, report))
        return;
    PhaseAverage phases;
    bench.on_word([&phases](const LaneBench& lane) { phases.add(lane); });
    bench.run_words(2000);
    check_thresholds(report, thresholds(bench, phases, setup.conditions, setup.ctle), 2e-3);
}

// (e) one more word of delivery delay (D = 3) and N = 4 over APB
void latency_case(const alster::Parameters& parameters, Report& report, const Options&)
{
    Setup setup;
    setup.bench.delivery_words = 2;
    setup.cdr_words = 4;
    LaneBench bench(parameters, setup.bench);
    prepare(bench, setup);
    report.check((bench.read(cdr_address) & 7U) == 4, "CDR register holds an N of " + std::to_string(bench.read(cdr_address) & 7U));
    Status status;
    const long words = bring_up(bench, status);
    report.check(status.state == state_mission,
                 "MISSION after " + std::to_string(words) + " words (state " + std::to_string(status.state) + ", fault " +
                     std::to_string(status.fault) + "); lock time-out " + std::to_string(case_step_timeout) + " pclk cycles");
    if (status.state != state_mission)
        return;
    PhaseAverage phases;
    bench.on_word([&phases](const LaneBench& lane) { phases.add(lane); });
    start_counting(bench);
    bench.run_words(8000);
    check_errors(report, stop_counting(bench), 8000);
    report.note("lock code " + std::to_string(phases.codes.mode()) + ", " + std::to_string(phases.codes.span()) +
                " codes peak to peak in mission: " + describe(phases.codes));
}

// (f) the data drift 2.5 UI later, then 5 UI earlier and 2.5 UI back, after mission
void drift_case(const alster::Parameters& parameters, Report& report, const Options&)
{
    Setup setup;
    LaneBench bench(parameters, setup.bench);
    prepare(bench, setup);
    if (!reach_mission(bench, report))
        return;
    const Status before = bench.status();
    PhaseAverage phases;
    bench.on_word([&phases](const LaneBench& lane) { phases.add(lane); });
    start_counting(bench);

    // 2.5 UI over 10,000 words, 2.5e-4 UI a word, against the loop's 1/96 UI a word
    const double rate = 2.5e-4;
    const long leg = 10000;
    const std::array<double, 3> legs = {rate, -rate, rate};
    const std::array<long, 3> lengths = {leg, 2 * leg, leg};
    for (int k = 0; k < 3; ++k) {
        alster::Conditions conditions = setup.conditions;
        conditions.drift_ui_per_word = legs[k];
        bench.link().set_conditions(conditions);
        bench.run_words(lengths[k]);
    }
    const double lowest = static_cast<double>(phases.codes.counts().begin()->first);
    const double highest = static_cast<double>(phases.codes.counts().rbegin()->first);
    bench.link().set_conditions(setup.conditions);
    bench.run_words(2000);
    const long words = 4 * leg + 2000;
    const Errors errors = stop_counting(bench);
    check_errors(report, errors, words);
    const Status after = bench.status();
    report.check(after.aligned && after.position == before.position && after.state == state_mission,
                 "alignment held at position " + std::to_string(after.position) + " (was " +
                     std::to_string(before.position) + "), state " + std::to_string(after.state));
    const double span_ui = (highest - lowest) / 32.0;
    report.note("the code moved over " + format("%.0f", highest - lowest) + " codes (" + format("%.2f", span_ui) +
                " UI), " + std::to_string(phases.codes.wraps_up()) + " wraps from 63 to 0 and " +
                std::to_string(phases.codes.wraps_down()) + " from 0 to 63");
    report.check(span_ui > 4.0, "the loop followed " + format("%.2f", span_ui) + " UI from its earliest to latest code");
    report.check(phases.codes.wraps_up() >= 1 && phases.codes.wraps_down() >= 1, "wraps through 63 and 0 both ways");
}

// (g) the loop started from interpolator codes 0 to 63
void start_code_case(const alster::Parameters& parameters, Report& report, const Options&)
{
    int reached = 0;
    int within = 0;
    int clean = 0;
    double worst = 0.0;
    std::string failed;
    for (int code = 0; code < alster::pi_codes; ++code) {
        Setup setup;
        setup.start_code = code;
        setup.bench.seed = 0x5EED + static_cast<std::uint64_t>(code);
        LaneBench bench(parameters, setup.bench);
        prepare(bench, setup);
        Status status;
        bring_up(bench, status);
        if (status.state != state_mission) {
            failed += " " + std::to_string(code) + "(state " + std::to_string(status.state) + ")";
            continue;
        }
        ++reached;
        PhaseAverage phases;
        bench.on_word([&phases](const LaneBench& lane) { phases.add(lane); });
        start_counting(bench);
        bench.run_words(1000);
        const Errors errors = stop_counting(bench);
        const Thresholds found = thresholds(bench, phases, setup.conditions, setup.ctle);
        double error = 0.0;
        int slicer = 0;
        for (int k = 0; k < alster::slicers; ++k)
            if (std::fabs(found.effective[k] - found.target[k]) > error) {
                error = std::fabs(found.effective[k] - found.target[k]);
                slicer = k;
            }
        worst = std::max(worst, error);
        within += error <= 10e-3;
        const bool no_errors = errors.counted == 0 && errors.sync && errors.symbol_errors == 0 &&
                               errors.rule_violations == 0;
        clean += no_errors;
        if (error > 10e-3 || !no_errors)
            failed += " " + std::to_string(code) + " (" + alster::slicer_names[slicer] + " " + mv(found.effective[slicer]) +
                      " against " + mv(found.target[slicer]) + ", lock code " + std::to_string(phases.codes.mode()) + ", " +
                      std::to_string(errors.counted) + " errors)";
    }
    report.note("start codes that missed:" + (failed.empty() ? std::string(" none") : failed));
    report.check(reached == alster::pi_codes, std::to_string(reached) + " of 64 start codes reached MISSION");
    report.check(within == reached && reached > 0,
                 std::to_string(within) + " of them with every threshold within 10 mV of target, worst " + mv(worst));
    report.check(clean == reached && reached > 0, std::to_string(clean) + " of them with no error in 1000 words");
}

// (h) the front-end gain falls 17 % after mission, as from -20 to 105 C
void gain_drift_case(const alster::Parameters& parameters, Report& report, const Options&)
{
    Setup setup;
    LaneBench bench(parameters, setup.bench);
    prepare(bench, setup);
    if (!reach_mission(bench, report))
        return;
    PhaseAverage phases;
    bench.on_word([&phases](const LaneBench& lane) { phases.add(lane); });
    bench.run_words(1000);
    const int error_code = bench.codes().threshold[3];
    const int upper_code = bench.codes().threshold[2];

    // 1 % every 1200 words
    start_counting(bench);
    alster::Conditions conditions = setup.conditions;
    for (int percent = 1; percent <= 17; ++percent) {
        conditions.gain = 1.0 - 0.01 * percent;
        bench.link().set_conditions(conditions);
        bench.run_words(1200);
    }
    bench.run_words(4000);
    const long words = 17 * 1200 + 4000;
    check_errors(report, stop_counting(bench), words);
    phases = PhaseAverage();
    bench.run_words(1000);
    const double ratio = static_cast<double>(bench.codes().threshold[3]) / error_code;
    const double upper_ratio = static_cast<double>(bench.codes().threshold[2]) / upper_code;
    report.note("ae code " + std::to_string(error_code) + " to " + std::to_string(bench.codes().threshold[3]) +
                ", a3 code " + std::to_string(upper_code) + " to " + std::to_string(bench.codes().threshold[2]));
    report.check(std::fabs(ratio - 0.83) <= 0.03 && std::fabs(upper_ratio - 0.83) <= 0.03,
                 "error level and a3 fell to " + format("%.3f", ratio) + " and " + format("%.3f", upper_ratio) +
                     " of their codes (0.83 +- 0.03)");
    check_thresholds(report, thresholds(bench, phases, conditions, setup.ctle), 10e-3);
}

// (i) the word clock held after reset, with the registers at their reset values
void word_clock_case(const alster::Parameters& parameters, Report& report, const Options&)
{
    Setup setup;
    LaneBench bench(parameters, setup.bench);
    bench.hold_word_clock(true);
    bench.reset();
    const long limit = 1024 + 0x100000 + 2048;  // bias wait, step time-out and a margin, pclk cycles
    Status status = bench.status();
    while (bench.pclk_cycles() < limit && status.state != state_fault) {
        bench.run_pclk(256);
        status = bench.status();
    }
    report.check(status.state == state_fault && status.fault == 1 && !status.clock_alive &&
                     bench.pclk_cycles() <= limit,
                 "state " + std::to_string(status.state) + ", fault " + std::to_string(status.fault) + ", clock " +
                     (status.clock_alive ? "alive" : "dead") + " read over APB after " +
                     std::to_string(bench.pclk_cycles()) + " pclk cycles (limit " + std::to_string(limit) + ")");
    report.check(bench.words() == 0, std::to_string(bench.words()) + " words ran");
}

// (j) the RTL's code histogram in mission against the model's own loop on the same parameters,
// first without noise or jitter (the limit cycle), then with them
struct Histograms {
    CodeTrack rtl;
    CodeTrack model;
    alster::Training training;
    int update = 0;
};

Histograms histograms(const alster::Parameters& parameters, Report& report, const alster::Conditions& conditions, long words)
{
    Setup setup;
    setup.conditions = conditions;
    LaneBench bench(parameters, setup.bench);
    prepare(bench, setup);
    Histograms result;
    if (!reach_mission(bench, report))
        throw std::runtime_error("no MISSION, so no histogram");
    const std::uint32_t cdr = bench.read(cdr_address);
    result.update = static_cast<int>(cdr & 7U);
    bench.on_word([&result](const LaneBench& lane) { result.rtl.add(lane.codes().pi); });
    bench.run_words(words);

    // the model calibrates and trains itself on its own Link
    alster::Link link(parameters, setup.bench.seed);
    link.set_conditions(conditions);
    const auto offsets = alster::calibrate_offsets(link, parameters, setup.ctle);
    alster::LoopSettings loop;
    loop.latency_words = 2;
    loop.update_words = std::clamp(result.update, loop.latency_words + 1, 4);
    loop.threshold_votes = std::max(1, static_cast<int>((cdr >> 16) & 63U));
    const int fast_log2 = static_cast<int>((cdr >> 24) & 15U);
    loop.fast_words = fast_log2 ? 1 << fast_log2 : 0;
    loop.observe_words = static_cast<int>(words);
    result.training = alster::train(link, parameters, setup.ctle, offsets, loop);
    for (const auto& [code, count] : result.training.code_counts)
        result.model.add(static_cast<int>(((code % 64) + 64) % 64), count);
    return result;
}

void describe_histograms(Report& report, const Histograms& found, const std::string& condition)
{
    report.note(condition + ", RTL with an N of " + std::to_string(found.update) + ": lock code " +
                std::to_string(found.rtl.mode()) + ", " + std::to_string(found.rtl.span()) + " codes peak to peak, " +
                format("%.2f", found.rtl.rms()) + " rms: " + describe(found.rtl));
    report.note(condition + ", model with a D of 2 and an N of " + std::to_string(found.update) + ": lock code " +
                std::to_string(found.model.mode()) + ", " + std::to_string(found.model.span()) + " codes peak to peak, " +
                format("%.2f", found.model.rms()) + " rms: " + describe(found.model));
}

void cdr_histogram_case(const alster::Parameters& parameters, Report& report, const Options&)
{
    const long words = 16000;
    alster::Conditions quiet;
    quiet.noise_mv = 0.0;
    quiet.jitter_ui = 0.0;
    const Histograms limit_cycle = histograms(parameters, report, quiet, words);
    describe_histograms(report, limit_cycle, "no noise or jitter");
    report.check(limit_cycle.rtl.span() <= 3 && limit_cycle.model.span() <= 3,
                 "limit cycle of " + std::to_string(limit_cycle.rtl.span()) + " (RTL) and " +
                     std::to_string(limit_cycle.model.span()) + " (model) codes, within 3");

    const Histograms noisy = histograms(parameters, report, alster::Conditions(), words);
    describe_histograms(report, noisy, "1.5 mV noise, 0.01 UI jitter");
    const int apart = std::abs(code_distance(noisy.rtl.mode(), noisy.model.mode()));
    report.check(apart <= 1, "lock codes " + std::to_string(noisy.rtl.mode()) + " (RTL) and " +
                                 std::to_string(noisy.model.mode()) + " (model) within one code");
    const double distance = histogram_distance(noisy.rtl, noisy.model);
    report.check(distance <= 0.1, "histograms " + format("%.3f", distance) + " apart (total variation), within 0.1");
    report.check(noisy.rtl.span() <= 3 && noisy.model.span() <= 3,
                 "with noise and jitter " + std::to_string(noisy.rtl.span()) + " (RTL) and " +
                     std::to_string(noisy.model.span()) + " (model) codes peak to peak, within 3");
}

// (k) host overrides of both signs on a stopped sequencer, read from the pins as the slicers
// read them
void slicer_override_case(const alster::Parameters& parameters, Report& report, const Options&)
{
    Setup setup;
    LaneBench bench(parameters, setup.bench);
    bench.link().set_conditions(setup.conditions);
    bench.reset();
    bench.write(control_address, 0);
    const std::array<std::pair<int, std::array<int, 2>>, 2> overrides = {{{0, {43, 10}}, {4, {-43, -10}}}};
    for (const auto& [slicer, code] : overrides)
        bench.write(slicer_set_address + 4 * slicer, (static_cast<std::uint32_t>(code[0]) & 0xFF) |
                                                         (static_cast<std::uint32_t>(code[1]) & 0x7F) << 8 | 3U << 16);
    bench.run_words(64);
    for (const auto& [slicer, code] : overrides) {
        const auto& steps = parameters.slicer[slicer];
        const double expected = steps.threshold_step_v * code[0] + steps.trim_step_v * code[1] - steps.offset_v;
        const double found = alster::slicer_threshold(parameters, setup.conditions, bench.codes(), slicer);
        report.check(bench.codes().threshold[slicer] == code[0] && bench.codes().offset[slicer] == code[1] &&
                         std::fabs(found - expected) < 0.1e-3,
                     std::string(alster::slicer_names[slicer]) + " override " + std::to_string(code[0]) + " and " +
                         std::to_string(code[1]) + ": pins read " + std::to_string(bench.codes().threshold[slicer]) +
                         " and " + std::to_string(bench.codes().offset[slicer]) + ", threshold " + mv(found) +
                         " (" + mv(expected) + " expected)");
    }
}

// (l) the far end sends PRBS7 through offset calibration, and the slicers get the share of the
// data that the front end passes with cal set, the largest over the four corners from 0.1 to
// 8 GHz (ctle, cal_share_pct, schematic, ss_hot: 2.47 %)
constexpr double cal_share = 0.0247;

void cal_far_end_case(const alster::Parameters& parameters, Report& report, const Options&)
{
    Setup setup;
    setup.conditions.cal_share = cal_share;
    setup.conditions.offset_mv = {2.5, -3.7, 1.2, 3.0, -1.8, 0.9, -2.6, 1.6};
    LaneBench bench(parameters, setup.bench);
    prepare(bench, setup);
    if (!reach_mission(bench, report))
        return;
    check_trims(report, parameters, setup.conditions, bench.codes(), 2.0);
    PhaseAverage phases;
    bench.on_word([&phases](const LaneBench& lane) { phases.add(lane); });
    start_counting(bench);
    bench.run_words(4000);
    check_errors(report, stop_counting(bench), 4000);
    check_thresholds(report, thresholds(bench, phases, setup.conditions, setup.ctle), 10e-3);
}

const std::vector<std::pair<std::string, Case>>& cases()
{
    static const std::vector<std::pair<std::string, Case>> all = {
        {"bring_up", bring_up_case},         {"offset_range", offset_range_case},
        {"offset_search", offset_search_case}, {"dac_gain", dac_gain_case},
        {"latency", latency_case},           {"drift", drift_case},
        {"start_codes", start_code_case},    {"gain_drift", gain_drift_case},
        {"word_clock", word_clock_case},     {"cdr_histogram", cdr_histogram_case},
        {"slicer_override", slicer_override_case}, {"cal_far_end", cal_far_end_case},
    };
    return all;
}

int run_cases(const Options& options)
{
    const alster::Parameters parameters = alster::read_parameters(options.params);
    std::cout << "parameters: " << parameters.folder << " (" << parameters.corner << ", trim " << parameters.trim
              << ")\n";
    for (const std::string& name : options.only)
        if (std::none_of(cases().begin(), cases().end(), [&](const auto& entry) { return entry.first == name; }))
            throw std::invalid_argument("no case " + name);
    int failures = 0;
    int count = 0;
    for (const auto& [name, run] : cases()) {
        if (!options.only.empty() && std::find(options.only.begin(), options.only.end(), name) == options.only.end())
            continue;
        ++count;
        Report report(name);
        try {
            run(parameters, report, options);
        } catch (const std::exception& error) {
            report.check(false, std::string("could not run: ") + error.what());
        }
        std::cout << "case " << name << ": " << (report.failures() ? "FAIL" : "pass") << "\n" << std::flush;
        failures += report.failures();
    }
    std::cout << "cases = " << count << "\n";
    std::cout << "failures = " << failures << "\n";
    return 0;
}

// TRAINING MODE
// Bring-up to MISSION at one CTLE code, then the codes that the logic found, as a section of
// benches/lane/codes.toml. The interpolator code is the most frequent over 4096 words.
int train(const Options& options)
{
    const alster::Parameters parameters = alster::read_parameters(options.params);
    if (!options.corner.empty() && parameters.corner != options.corner)
        throw alster::ParameterError(options.params + " holds the parameters of " + parameters.corner + ", not of " +
                                     options.corner);
    if (!parameters.pulses.count(options.ctle))
        throw alster::ParameterError("no pulse response for CTLE code " + std::to_string(options.ctle));
    Setup setup;
    setup.ctle = options.ctle;
    LaneBench bench(parameters, setup.bench);
    prepare(bench, setup);
    Status status;
    const long words = bring_up(bench, status);
    if (status.state != state_mission)
        throw std::runtime_error("no MISSION after " + std::to_string(words) + " words (state " +
                                 std::to_string(status.state) + ", fault " + std::to_string(status.fault) + ")");
    CodeTrack codes;
    bench.on_word([&codes](const LaneBench& lane) { codes.add(lane.codes().pi); });
    bench.run_words(4096);

    const std::uint32_t lane = bench.read(lane_address);
    std::array<int, alster::slicers> threshold{}, offset{};
    for (int k = 0; k < alster::slicers; ++k) {
        const std::uint32_t value = bench.read(slicer_address + 4 * k);
        threshold[k] = static_cast<std::int8_t>(value & 0xFF);
        offset[k] = static_cast<int>((value >> 8) & 0x7F) - ((value >> 14) & 1U ? 128 : 0);
    }
    auto table = [](const std::array<int, alster::slicers>& values) {
        std::string text = "{";
        for (int k = 0; k < alster::slicers; ++k)
            text += std::string(k ? ", " : "") + alster::slicer_names[k] + " = " + std::to_string(values[k]);
        return text + "}";
    };
    std::ostringstream section;
    section << "[" << (options.corner.empty() ? parameters.corner : options.corner) << "]\n"
            << "trim = " << (lane & 0xF) << "\n"
            << "ctle = " << ((lane >> 4) & 7U) << "\n"
            << "pi = " << codes.mode() << "\n"
            << "threshold = " << table(threshold) << "\n"
            << "offset = " << table(offset) << "\n";
    std::cout << "# trained by the logic on the model, " << parameters.folder << ", MISSION after " << words
              << " words, the code over " << codes.span() << " codes in 4096 words\n"
              << section.str();
    std::ofstream out(options.out);
    out << section.str();
    if (!out)
        throw std::runtime_error(options.out + ": cannot be written");
    return 0;
}

const char* usage =
    "usage: harness cases --params DIR [--only CASE,...] [--trace FILE]\n"
    "       harness train --params DIR --ctle N --out FILE [--corner NAME]\n";

Options parse(int argc, char** argv)
{
    if (argc < 2)
        throw std::invalid_argument("no command");
    Options options;
    options.command = argv[1];
    for (int k = 2; k < argc; ++k) {
        const std::string name = argv[k];
        if (k + 1 >= argc)
            throw std::invalid_argument(name + " needs a value");
        const std::string value = argv[++k];
        if (name == "--params")
            options.params = value;
        else if (name == "--corner")
            options.corner = value;
        else if (name == "--out")
            options.out = value;
        else if (name == "--trace")
            options.trace = value;
        else if (name == "--ctle") {
            std::size_t used = 0;
            options.ctle = std::stoi(value, &used);
            if (used != value.size())
                throw std::invalid_argument("--ctle needs an integer, not " + value);
        } else if (name == "--only") {
            std::stringstream list(value);
            std::string item;
            while (std::getline(list, item, ','))
                options.only.push_back(item);
        } else
            throw std::invalid_argument("unknown option " + name);
    }
    if (options.params.empty())
        throw std::invalid_argument("--params is required");
    if (options.command == "train" && options.out.empty())
        throw std::invalid_argument("train needs --out");
    if (options.command != "cases" && options.command != "train")
        throw std::invalid_argument("unknown command " + options.command);
    return options;
}

}  // namespace

int main(int argc, char** argv)
{
    Verilated::commandArgs(1, argv);
    Options options;
    try {
        options = parse(argc, argv);
    } catch (const std::exception& error) {
        std::cerr << "harness: " << error.what() << "\n" << usage;
        return 2;
    }
    try {
        return options.command == "cases" ? run_cases(options) : train(options);
    } catch (const std::exception& error) {
        std::cerr << "harness: " << error.what() << "\n";
        return 1;
    }
}
