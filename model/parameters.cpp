#include "parameters.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

namespace alster {

const std::array<const char*, slicers> slicer_names = {"a1", "a2", "a3", "ae", "b1", "b2", "b3", "be"};

// PULSE

double Pulse::at(int which, double time_ps) const
{
    const std::vector<double>& values = bank[which];
    const double position = time_ps / step_ps;
    if (!(position >= 0.0) || values.empty())
        return 0.0;
    const auto index = static_cast<std::size_t>(position);
    if (index + 1 >= values.size())
        return 0.0;
    const double fraction = position - static_cast<double>(index);
    return values[index] + fraction * (values[index + 1] - values[index]);
}

double Pulse::length_ps() const
{
    return step_ps * static_cast<double>(bank[0].size());
}

double Pulse::peak_ps(int which) const
{
    const std::vector<double>& values = bank[which];
    const auto peak = std::max_element(values.begin(), values.end());
    return step_ps * static_cast<double>(peak - values.begin());
}

const Pulse& Parameters::pulse(int ctle) const
{
    const auto found = pulses.find(ctle);
    if (found == pulses.end())
        throw ParameterError("no pulse response for CTLE code " + std::to_string(ctle) + " in " + folder);
    return found->second;
}

// SAMPLING TABLE

SamplingTable::SamplingTable(std::vector<int> codes, std::vector<double> instants_ps)
    : codes_(std::move(codes)), instants_(std::move(instants_ps))
{
    if (codes_.empty() || codes_.size() != instants_.size())
        throw ParameterError("the sampling table needs one instant a code");
    for (std::size_t k = 0; k < codes_.size(); ++k) {
        if (codes_[k] < 0 || codes_[k] >= pi_codes)
            throw ParameterError("sampling code " + std::to_string(codes_[k]) + " is outside 0 to 63");
        if (k > 0 && codes_[k] <= codes_[k - 1])
            throw ParameterError("sampling codes must rise");
        double instant = std::fmod(instants_[k], clock_period_ps);
        if (instant < 0.0)
            instant += clock_period_ps;
        // a larger code samples later, so each instant is unwrapped past the one before it
        if (k > 0)
            while (instant <= instants_[k - 1])
                instant += clock_period_ps;
        instants_[k] = instant;
    }
    if (instants_.back() >= instants_.front() + clock_period_ps)
        throw ParameterError("the sampling instants do not rise with the code within one clock period");
}

double SamplingTable::instant_ps(long code) const
{
    if (codes_.empty())
        throw ParameterError("the sampling table is empty");
    long turns = code >= 0 ? code / pi_codes : -((-code + pi_codes - 1) / pi_codes);
    const int within = static_cast<int>(code - turns * pi_codes);
    const double shift = clock_period_ps * static_cast<double>(turns);

    // between measured codes, and from the last one to the first one of the next period
    std::size_t upper = 0;
    while (upper < codes_.size() && codes_[upper] < within)
        ++upper;
    if (upper < codes_.size() && codes_[upper] == within)
        return shift + instants_[upper];
    double low_code, low_instant, high_code, high_instant;
    if (upper == 0) {
        low_code = codes_.back() - pi_codes;
        low_instant = instants_.back() - clock_period_ps;
        high_code = codes_.front();
        high_instant = instants_.front();
    } else if (upper == codes_.size()) {
        low_code = codes_.back();
        low_instant = instants_.back();
        high_code = codes_.front() + pi_codes;
        high_instant = instants_.front() + clock_period_ps;
    } else {
        low_code = codes_[upper - 1];
        low_instant = instants_[upper - 1];
        high_code = codes_[upper];
        high_instant = instants_[upper];
    }
    const double fraction = (within - low_code) / (high_code - low_code);
    return shift + low_instant + fraction * (high_instant - low_instant);
}

// TABLE FILES

namespace {

struct Table {
    std::string path;
    std::vector<std::string> header;
    std::vector<std::vector<std::string>> rows;
    std::vector<int> lines;

    std::size_t column(const std::string& name) const
    {
        const auto found = std::find(header.begin(), header.end(), name);
        if (found == header.end())
            throw ParameterError(path + ": missing column " + name);
        return static_cast<std::size_t>(found - header.begin());
    }

    double number(std::size_t row, std::size_t column) const
    {
        const std::string& text = rows[row][column];
        errno = 0;
        char* end = nullptr;
        const double value = std::strtod(text.c_str(), &end);
        if (end == text.c_str() || *end != '\0' || errno == ERANGE)
            throw ParameterError(path + ":" + std::to_string(lines[row]) + ": " + header[column] + " is not a number: " + text);
        if (!std::isfinite(value))
            throw ParameterError(path + ":" + std::to_string(lines[row]) + ": " + header[column] + " is not finite: " + text);
        return value;
    }

    int integer(std::size_t row, std::size_t column) const
    {
        const double value = number(row, column);
        if (value != std::floor(value) || std::fabs(value) > 1e6)
            throw ParameterError(path + ":" + std::to_string(lines[row]) + ": " + header[column] + " is not an integer: " + rows[row][column]);
        return static_cast<int>(value);
    }
};

std::vector<std::string> split(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

// Lines starting with '#' ahead of the column names are notes, such as a generator's name.
Table read_table(const std::filesystem::path& path, const std::vector<std::string>& columns)
{
    std::ifstream file(path);
    if (!file)
        throw ParameterError(path.string() + ": missing or unreadable");
    Table table;
    table.path = path.string();
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        const std::vector<std::string> words = split(line);
        if (words.empty() || (table.header.empty() && words.front().front() == '#'))
            continue;
        if (table.header.empty()) {
            table.header = words;
            continue;
        }
        if (words.size() != table.header.size())
            throw ParameterError(table.path + ":" + std::to_string(number) + ": " + std::to_string(words.size()) +
                                 " values under " + std::to_string(table.header.size()) + " column names");
        table.rows.push_back(words);
        table.lines.push_back(number);
    }
    if (table.header.empty())
        throw ParameterError(table.path + ": empty, no column names");
    for (const std::string& name : columns)
        table.column(name);
    if (table.rows.empty())
        throw ParameterError(table.path + ": no rows under the column names");
    return table;
}

Pulse read_pulse(const std::filesystem::path& path)
{
    const Table table = read_table(path, {"time_s", "bank_a_v", "bank_b_v"});
    const std::size_t time_column = table.column("time_s");
    const std::array<std::size_t, 2> columns = {table.column("bank_a_v"), table.column("bank_b_v")};
    std::vector<double> time;
    std::array<std::vector<double>, 2> volts;
    for (std::size_t row = 0; row < table.rows.size(); ++row) {
        time.push_back(1e12 * table.number(row, time_column));
        for (int which = 0; which < 2; ++which)
            volts[which].push_back(table.number(row, columns[which]));
        if (row > 0 && !(time[row] > time[row - 1]))
            throw ParameterError(table.path + ":" + std::to_string(table.lines[row]) + ": time does not rise");
    }
    if (time.size() < 2)
        throw ParameterError(table.path + ": a response needs at least two rows");
    if (time.front() < -0.5)
        throw ParameterError(table.path + ": time starts before the launch");

    // onto a 1 ps grid from the launch, zero ahead of the first row
    Pulse pulse;
    pulse.step_ps = 1.0;
    const auto points = static_cast<std::size_t>(std::floor(time.back() / pulse.step_ps)) + 1;
    for (int which = 0; which < 2; ++which) {
        std::vector<double>& out = pulse.bank[which];
        out.resize(points);
        std::size_t next = 0;
        for (std::size_t k = 0; k < points; ++k) {
            const double when = pulse.step_ps * static_cast<double>(k);
            while (next < time.size() && time[next] < when)
                ++next;
            if (next == 0)
                out[k] = when == time.front() ? volts[which].front() : 0.0;
            else if (next == time.size())
                out[k] = volts[which].back();
            else {
                const double fraction = (when - time[next - 1]) / (time[next] - time[next - 1]);
                out[k] = volts[which][next - 1] + fraction * (volts[which][next] - volts[which][next - 1]);
            }
        }
    }
    return pulse;
}

SamplingTable read_sampling(const std::filesystem::path& path)
{
    const Table table = read_table(path, {"code", "instant_s"});
    std::vector<int> codes;
    std::vector<double> instants;
    for (std::size_t row = 0; row < table.rows.size(); ++row) {
        codes.push_back(table.integer(row, table.column("code")));
        instants.push_back(1e12 * table.number(row, table.column("instant_s")));
    }
    for (int needed : {0, 16, 32, 48})
        if (std::find(codes.begin(), codes.end(), needed) == codes.end())
            throw ParameterError(table.path + ": no instant for code " + std::to_string(needed));
    try {
        return SamplingTable(codes, instants);
    } catch (const ParameterError& error) {
        throw ParameterError(table.path + ": " + error.what());
    }
}

std::array<SlicerSteps, slicers> read_slicers(const std::filesystem::path& path)
{
    const Table table = read_table(path, {"slicer", "offset_v", "threshold_step_v", "trim_step_v"});
    std::array<SlicerSteps, slicers> result;
    std::array<bool, slicers> seen{};
    for (std::size_t row = 0; row < table.rows.size(); ++row) {
        const std::string& name = table.rows[row][table.column("slicer")];
        const auto found = std::find_if(slicer_names.begin(), slicer_names.end(), [&](const char* known) { return name == known; });
        if (found == slicer_names.end())
            throw ParameterError(table.path + ":" + std::to_string(table.lines[row]) + ": unknown slicer " + name);
        const auto index = static_cast<std::size_t>(found - slicer_names.begin());
        if (seen[index])
            throw ParameterError(table.path + ": slicer " + name + " is given twice");
        seen[index] = true;
        SlicerSteps& steps = result[index];
        steps.offset_v = table.number(row, table.column("offset_v"));
        steps.threshold_step_v = table.number(row, table.column("threshold_step_v"));
        steps.trim_step_v = table.number(row, table.column("trim_step_v"));
        if (!(steps.threshold_step_v > 0.0) || !(steps.trim_step_v > 0.0))
            throw ParameterError(table.path + ":" + std::to_string(table.lines[row]) + ": slicer " + name + " has a step that is not positive");
    }
    for (std::size_t index = 0; index < slicers; ++index)
        if (!seen[index])
            throw ParameterError(table.path + ": no row for slicer " + slicer_names[index]);
    return result;
}

}  // namespace

// READER

Parameters read_parameters(const std::string& folder)
{
    namespace fs = std::filesystem;
    const fs::path root(folder);
    if (!fs::is_directory(root))
        throw ParameterError(folder + ": no such parameter folder");

    Parameters parameters;
    parameters.folder = folder;

    const Table corner = read_table(root / "corner.txt", {"name", "value"});
    for (std::size_t row = 0; row < corner.rows.size(); ++row)
        parameters.corner_values[corner.rows[row][corner.column("name")]] = corner.rows[row][corner.column("value")];
    for (const char* needed : {"corner", "trim"})
        if (!parameters.corner_values.count(needed))
            throw ParameterError(corner.path + ": no row " + needed);
    parameters.corner = parameters.corner_values["corner"];
    const std::string& trim = parameters.corner_values["trim"];
    char* end = nullptr;
    const long trim_code = std::strtol(trim.c_str(), &end, 10);
    if (end == trim.c_str() || *end != '\0' || trim_code < 0 || trim_code > 15)
        throw ParameterError(corner.path + ": trim is not a code from 0 to 15: " + trim);
    parameters.trim = static_cast<int>(trim_code);

    const std::regex pulse_name(R"(pulse_c([0-7])\.txt)");
    for (const fs::directory_entry& entry : fs::directory_iterator(root)) {
        std::smatch match;
        const std::string name = entry.path().filename().string();
        if (std::regex_match(name, match, pulse_name))
            parameters.pulses[std::stoi(match[1])] = read_pulse(entry.path());
    }
    if (parameters.pulses.empty())
        throw ParameterError(folder + ": no pulse_c<N>.txt");

    parameters.sampling = read_sampling(root / "sampling.txt");
    parameters.slicer = read_slicers(root / "slicers.txt");
    return parameters;
}

}  // namespace alster
