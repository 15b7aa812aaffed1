#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <fstream>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "figures.hpp"
#include "link.hpp"
#include "parameters.hpp"
#include "statistical.hpp"
#include "training.hpp"

using namespace alster;

namespace {

struct Options {
    std::string command;
    std::string params;
    std::string corner;
    std::string symbols;
    std::string out;
    int ctle = -1;
    LoopSettings loop;
    bool sweep = true;
};

double log_rate(double rate)
{
    return std::log10(std::max(rate, 1e-300));
}

// COMMANDS

int figures(const Options& options)
{
    const std::clock_t start = std::clock();
    const Parameters parameters = read_parameters(options.params);
    if (!options.corner.empty() && parameters.corner != options.corner)
        throw ParameterError(options.params + " holds the parameters of " + parameters.corner + ", not of " + options.corner);

    std::vector<int> candidates;
    for (const auto& [code, pulse] : parameters.pulses)
        if (options.ctle < 0 || code == options.ctle)
            candidates.push_back(code);
    if (candidates.empty())
        throw ParameterError("no pulse response for CTLE code " + std::to_string(options.ctle));

    Link calibration(parameters, noise_seed);
    const std::array<int, slicers> offsets = calibrate_offsets(calibration, parameters, candidates.front());

    std::vector<CodeResult> results;
    for (int ctle : candidates)
        results.push_back(evaluate(parameters, ctle, offsets, options.loop));

    for (const CodeResult& result : results)
        if (!result.training.locked)
            std::cout << "ctle_c" << result.ctle << ": no lock, " << result.training.failure << "\n";
    const CodeResult* chosen = choose(results);
    if (!chosen)
        throw TrainingError("the CDR locks at no CTLE code");

    const double tolerance = options.sweep ? sj_tolerance(parameters, *chosen, options.loop) : 0.0;

    StatisticalEye eye(parameters.pulse(chosen->ctle), chosen->eye);
    const Cursors cursors = eye.cursors(0, chosen->lock_phase_ps);
    double residual = 0.0;
    for (const auto& [distance, volts] : cursors.others)
        if (std::abs(distance) >= 2)
            residual += std::fabs(volts);
    const Conditions conditions;
    const Training& training = chosen->training;

    std::map<std::string, double> printed;
    printed["ser_log10"] = log_rate(chosen->rate);
    printed["timing_margin_ui"] = margin_ps(chosen->margin) / unit_interval_ps;
    printed["timing_margin_early_ui"] = chosen->margin.left_ps / unit_interval_ps;
    printed["timing_margin_late_ui"] = chosen->margin.right_ps / unit_interval_ps;
    printed["jitter_rms_ui"] = conditions.jitter_ui;
    printed["noise_rms_mv"] = conditions.noise_mv;
    printed["cdr_pp_codes"] = static_cast<double>(training.code_range);
    printed["cdr_rms_codes"] = training.code_rms;
    printed["cdr_latency_words"] = options.loop.latency_words;
    printed["cdr_update_words"] = options.loop.update_words;
    printed["cdr_threshold_votes"] = options.loop.threshold_votes;
    printed["residual_isi"] = residual / cursors.main;
    printed["h1"] = cursors.others.count(1) ? cursors.others.at(1) / cursors.main : 0.0;
    printed["hm1"] = cursors.others.count(-1) ? cursors.others.at(-1) / cursors.main : 0.0;
    printed["main_cursor_mv"] = 1e3 * cursors.main;
    printed["ctle_code"] = chosen->ctle;
    printed["lock_code"] = training.lock_code;
    printed["lock_phase_ps"] = chosen->lock_phase_ps;
    printed["lock_offset_ui"] = -chosen->margin.centre_shift_ps / unit_interval_ps;
    printed["eye_height_worst_mv"] = 1e3 * eye.eye_height(chosen->lock_phase_ps);
    printed["outer_level_a_mv"] = 1e3 * chosen->eye.thresholds_v[3];
    printed["outer_level_b_mv"] = 1e3 * chosen->eye.thresholds_v[7];
    printed["symbols_simulated"] = static_cast<double>(training.symbols);
    printed["symbol_errors"] = static_cast<double>(training.symbol_errors);
    if (options.sweep)
        printed["sj_tolerance_ui"] = tolerance;
    for (const CodeResult& result : results)
        if (result.training.locked) {
            printed["ctle_c" + std::to_string(result.ctle) + "_margin_ui"] = margin_ps(result.margin) / unit_interval_ps;
            printed["ctle_c" + std::to_string(result.ctle) + "_ser_log10"] = log_rate(result.rate);
        }
    printed["cpu_s"] = static_cast<double>(std::clock() - start) / CLOCKS_PER_SEC;

    std::cout << "parameters: " << parameters.folder << " (" << parameters.corner << ", trim " << parameters.trim << ")\n";
    for (const auto& [name, value] : printed) {
        char text[64];
        std::snprintf(text, sizeof text, "%.6g", value == 0.0 ? 0.0 : value);
        std::cout << name << " = " << text << "\n";
    }
    return 0;
}

std::vector<int> read_symbols(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw ParameterError(path + ": missing or unreadable");
    std::vector<int> symbols;
    std::string word;
    while (file >> word) {
        if (word != "-3" && word != "-1" && word != "1" && word != "3" && word != "+1" && word != "+3")
            throw ParameterError(path + ": not a PAM4 level: " + word);
        symbols.push_back(std::stoi(word));
    }
    if (symbols.empty())
        throw ParameterError(path + ": no symbols");
    return symbols;
}

// Slicer inputs of both banks for a list of symbols, the first launched at 0, on a 1 ps grid.
int waveform(const Options& options)
{
    const Parameters parameters = read_parameters(options.params);
    const Pulse& pulse = parameters.pulse(options.ctle);
    const std::vector<int> symbols = read_symbols(options.symbols);
    std::ofstream out(options.out);
    if (!out)
        throw ParameterError(options.out + ": cannot be written");
    out << "time_s bank_a_v bank_b_v\n";
    const double stop = symbols.size() * unit_interval_ps + pulse.length_ps();
    char line[96];
    for (long k = 0; k * 1.0 <= stop; ++k) {
        const double time = static_cast<double>(k);
        std::snprintf(line, sizeof line, "%.6e %.9e %.9e\n", 1e-12 * time, superposed(pulse, symbols, 0, time),
                      superposed(pulse, symbols, 1, time));
        out << line;
    }
    if (!out)
        throw ParameterError(options.out + ": write failed");
    return 0;
}

const char* usage =
    "usage: model figures --params DIR [--corner NAME] [--ctle N] [--latency D] [--update N] [--threshold T] [--no-sweep]\n"
    "       model waveform --params DIR --ctle N --symbols FILE --out FILE\n";

Options parse(int argc, char** argv)
{
    if (argc < 2)
        throw std::invalid_argument("no command");
    Options options;
    options.command = argv[1];
    for (int k = 2; k < argc; ++k) {
        const std::string name = argv[k];
        if (name == "--no-sweep") {
            options.sweep = false;
            continue;
        }
        if (k + 1 >= argc)
            throw std::invalid_argument(name + " needs a value");
        const std::string value = argv[++k];
        auto integer = [&]() {
            std::size_t used = 0;
            const int parsed = std::stoi(value, &used);
            if (used != value.size())
                throw std::invalid_argument(name + " needs an integer, not " + value);
            return parsed;
        };
        if (name == "--params")
            options.params = value;
        else if (name == "--corner")
            options.corner = value;
        else if (name == "--ctle")
            options.ctle = integer();
        else if (name == "--latency")
            options.loop.latency_words = integer();
        else if (name == "--update")
            options.loop.update_words = integer();
        else if (name == "--threshold")
            options.loop.threshold_votes = integer();
        else if (name == "--symbols")
            options.symbols = value;
        else if (name == "--out")
            options.out = value;
        else
            throw std::invalid_argument("unknown option " + name);
    }
    if (options.params.empty())
        throw std::invalid_argument("--params is required");
    if (options.command == "waveform" && (options.ctle < 0 || options.symbols.empty() || options.out.empty()))
        throw std::invalid_argument("waveform needs --ctle, --symbols and --out");
    if (options.command != "figures" && options.command != "waveform")
        throw std::invalid_argument("unknown command " + options.command);
    return options;
}

}  // namespace

int main(int argc, char** argv)
{
    Options options;
    try {
        options = parse(argc, argv);
    } catch (const std::exception& error) {
        std::cerr << "model: " << error.what() << "\n" << usage;
        return 2;
    }
    try {
        return options.command == "figures" ? figures(options) : waveform(options);
    } catch (const std::exception& error) {
        std::cerr << "model: " << error.what() << "\n";
        return 1;
    }
}
