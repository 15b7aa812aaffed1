#pragma once

#include <array>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "receiver.hpp"

namespace alster {

constexpr double unit_interval_ps = 62.5;
constexpr double clock_period_ps = 125.0;
constexpr int pi_codes = 64;
constexpr int word_symbols = 64;
constexpr double word_ps = word_symbols * unit_interval_ps;
constexpr double two_pi = 6.283185307179586477;

class ParameterError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Response at the slicer inputs to one +3 symbol, from the launch, on a uniform grid.
struct Pulse {
    double step_ps = 1.0;
    std::array<std::vector<double>, 2> bank;  // volts, bank A then bank B

    double at(int which, double time_ps) const;  // 0 outside the written response
    double length_ps() const;
    double peak_ps(int which) const;
};

// Bank A's sampling instant against the code, unwrapped over whole clock periods.
class SamplingTable {
public:
    SamplingTable() = default;
    SamplingTable(std::vector<int> codes, std::vector<double> instants_ps);

    double instant_ps(long code) const;  // any code; code + 64 is one clock period later
    const std::vector<int>& codes() const { return codes_; }

private:
    std::vector<int> codes_;
    std::vector<double> instants_;  // rising, within one clock period
};

struct SlicerSteps {
    double offset_v = 0.0;
    double threshold_step_v = 2e-3;
    double trim_step_v = 0.5e-3;
};

struct Parameters {
    std::string folder;
    std::string corner;
    int trim = 0;
    std::map<std::string, std::string> corner_values;
    std::map<int, Pulse> pulses;  // by CTLE code
    SamplingTable sampling;
    std::array<SlicerSteps, slicers> slicer;

    const Pulse& pulse(int ctle) const;
};

extern const std::array<const char*, slicers> slicer_names;

Parameters read_parameters(const std::string& folder);

}  // namespace alster
