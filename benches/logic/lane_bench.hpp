#pragma once

#include <array>
#include <cstdint>
#include <deque>
#include <functional>
#include <memory>

#include "link.hpp"
#include "measure.hpp"

class Vrx_logic;
class VerilatedContext;

namespace logic_bench {

// REGISTERS
constexpr unsigned control_address = 0x00;
constexpr unsigned status_address = 0x04;
constexpr unsigned errors_address = 0x08;
constexpr unsigned lane_address = 0x0C;
constexpr unsigned pi_address = 0x10;
constexpr unsigned bias_wait_address = 0x14;
constexpr unsigned step_timeout_address = 0x18;
constexpr unsigned clock_timeout_address = 0x1C;
constexpr unsigned cal_address = 0x20;
constexpr unsigned words_address = 0x24;
constexpr unsigned cdr_address = 0x28;
constexpr unsigned slicer_set_address = 0x40;
constexpr unsigned slicer_address = 0x60;

constexpr int state_offset_cal = 4;
constexpr int state_mission = 9;
constexpr int state_fault = 15;

struct Status {
    int state = 0;
    int fault = 0;
    bool clock_alive = false;
    bool locked = false;
    bool aligned = false;
    bool prbs_sync = false;
    int position = 0;
    int cal_fault = 0;
};

Status decode_status(std::uint32_t value);

struct BenchSettings {
    int delivery_words = 1;  // the lane's delivery register; 2 adds a word of loop latency
    long pclk_half_ps = 9985;  // 50.08 MHz, asynchronous to clk250
    long pclk_start_ps = 1234;
    std::uint64_t seed = 0x5EED;
};

// rx_logic in Verilator with the link model as its lane
class LaneBench {
public:
    LaneBench(const alster::Parameters& parameters, const BenchSettings& settings);
    ~LaneBench();
    LaneBench(const LaneBench&) = delete;
    LaneBench& operator=(const LaneBench&) = delete;

    void reset();
    void hold_word_clock(bool held) { clock_held_ = held; }
    void run_words(long words);
    void run_pclk(long cycles);

    void write(unsigned address, std::uint32_t data);
    std::uint32_t read(unsigned address);
    Status status() { return decode_status(read(status_address)); }

    alster::Link& link() { return link_; }
    const alster::Link& link() const { return link_; }
    const alster::Parameters& parameters() const { return parameters_; }
    const alster::Codes& codes() const { return codes_; }  // of the last word sampled
    const alster::Word& word() const { return word_; }
    long words() const { return words_; }
    long pclk_cycles() const { return pclk_cycles_; }

    // decisions of the lane against the symbols sent, and the PRBS7 rule on dout
    void count_errors(bool on) { counting_ = on; }
    long lane_symbols() const { return lane_symbols_; }
    long lane_symbol_errors() const { return lane_symbol_errors_; }
    PrbsCheck& dout_check() { return dout_check_; }

    // words sampled with a CTLE code that the parameters do not hold, after cal first rose
    long blind_words() const { return blind_words_; }
    long pin_mismatches() const { return pin_mismatches_; }

    void on_word(std::function<void(const LaneBench&)> observer) { observer_ = std::move(observer); }

private:
    void step();
    void clock_edge(bool rising);
    void pclk_edge(bool rising);
    void sample_word();
    void read_codes();
    void wait_pclk_rise();

    alster::Parameters parameters_;
    BenchSettings settings_;
    alster::Link link_;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vrx_logic> top_;

    long now_ps_ = 0;
    long next_clock_ps_ = 2000;
    long next_pclk_ps_ = 0;
    bool clock_level_ = false;
    bool pclk_level_ = false;
    bool clock_held_ = false;
    long words_ = 0;
    long pclk_cycles_ = 0;

    std::deque<alster::Word> delivery_;
    alster::Codes codes_;
    alster::Word word_{};
    bool cal_seen_ = false;
    long blind_words_ = 0;
    long pin_mismatches_ = 0;

    bool counting_ = false;
    long lane_symbols_ = 0;
    long lane_symbol_errors_ = 0;
    PrbsCheck dout_check_;
    bool word_clk_last_ = false;

    std::function<void(const LaneBench&)> observer_;
};

}  // namespace logic_bench
