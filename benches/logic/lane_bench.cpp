#include "lane_bench.hpp"

#include <stdexcept>
#include <string>

#include "Vrx_logic.h"
#include "verilated.h"

namespace logic_bench {

namespace {

constexpr long clock_half_ps = 2000;  // clk250

}  // namespace

Status decode_status(std::uint32_t value)
{
    Status status;
    status.state = static_cast<int>(value & 0xF);
    status.fault = static_cast<int>((value >> 4) & 0xF);
    status.clock_alive = (value >> 8) & 1U;
    status.locked = (value >> 9) & 1U;
    status.aligned = (value >> 10) & 1U;
    status.prbs_sync = (value >> 11) & 1U;
    status.position = static_cast<int>((value >> 12) & 3U);
    status.cal_fault = static_cast<int>((value >> 16) & 0xFF);
    return status;
}

LaneBench::LaneBench(const alster::Parameters& parameters, const BenchSettings& settings)
    : parameters_(parameters), settings_(settings), link_(parameters, settings.seed),
      context_(std::make_unique<VerilatedContext>()), top_(std::make_unique<Vrx_logic>(context_.get()))
{
    if (settings_.delivery_words < 1)
        throw std::invalid_argument("the lane delivers a word at least one word after sampling it");
    next_pclk_ps_ = settings_.pclk_start_ps;
    for (int k = 0; k < settings_.delivery_words; ++k)
        delivery_.push_back(alster::Word{});
}

LaneBench::~LaneBench()
{
    top_->final();
}

// RESET
// rst_n goes from high to low, because the asynchronous resets act on its falling edge and
// clk250 may not run yet.
void LaneBench::reset()
{
    top_->rst_n = 1;
    top_->clk250 = 0;
    top_->pclk = 0;
    top_->psel = 0;
    top_->penable = 0;
    top_->pwrite = 0;
    top_->paddr = 0;
    top_->pwdata = 0;
    top_->eval();
    top_->rst_n = 0;
    top_->eval();
    run_pclk(4);
    top_->rst_n = 1;
    top_->eval();
}

// CLOCKS

void LaneBench::step()
{
    const bool clock_first = !clock_held_ && next_clock_ps_ <= next_pclk_ps_;
    if (clock_first) {
        now_ps_ = next_clock_ps_;
        next_clock_ps_ += clock_half_ps;
        clock_level_ = !clock_level_;
        clock_edge(clock_level_);
    } else {
        now_ps_ = next_pclk_ps_;
        next_pclk_ps_ += settings_.pclk_half_ps;
        if (clock_held_ && next_clock_ps_ < now_ps_)
            next_clock_ps_ = now_ps_ + clock_half_ps;
        pclk_level_ = !pclk_level_;
        pclk_edge(pclk_level_);
    }
}

void LaneBench::clock_edge(bool rising)
{
    top_->clk250 = rising;
    top_->eval();
    if (rising) {
        // a new dout with each falling word_clk
        const bool word_clk = top_->word_clk;
        if (word_clk_last_ && !word_clk && counting_) {
            std::vector<int> bits(256);
            for (int k = 0; k < 256; ++k)
                bits[k] = (top_->dout[k / 32] >> (k % 32)) & 1U;
            dout_check_.push(bits);
        }
        word_clk_last_ = word_clk;
    } else {
        sample_word();
    }
}

void LaneBench::pclk_edge(bool rising)
{
    top_->pclk = rising;
    top_->eval();
    if (rising)
        ++pclk_cycles_;
}

void LaneBench::run_words(long words)
{
    if (clock_held_)
        throw std::logic_error("run_words with the word clock held");
    const long target = words_ + words;
    while (words_ < target)
        step();
}

void LaneBench::run_pclk(long cycles)
{
    const long target = pclk_cycles_ + cycles;
    while (pclk_cycles_ < target)
        step();
}

// LANE
// Once a word, in the middle of it, the codes on the pins sample the next word, and the word
// sampled one word earlier reaches din (the lane's delivery register).
void LaneBench::sample_word()
{
    read_codes();
    if (codes_.cal)
        cal_seen_ = true;
    if (parameters_.pulses.count(codes_.ctle)) {
        word_ = link_.next_word(codes_);
        if (counting_)
            for (int slot = 0; slot < alster::word_symbols; ++slot) {
                const int stream = slot % 8;
                const int bit = slot / 8;
                const int level = alster::gray_level((word_[stream] >> bit) & 1, (word_[8 + stream] >> bit) & 1);
                lane_symbol_errors_ += level != link_.sent()[slot];
                ++lane_symbols_;
            }
    } else {
        // no response is characterised at this CTLE code, which the logic holds before its
        // trim load; the lane is then taken as silent
        word_ = alster::Word{};
        if (cal_seen_)
            ++blind_words_;
    }
    delivery_.push_back(word_);
    const alster::Word& delivered = delivery_.front();
    for (int k = 0; k < 5; ++k)
        top_->din[k] = 0;
    for (int stream = 0; stream < alster::streams; ++stream)
        for (int bit = 0; bit < 8; ++bit)
            if ((delivered[stream] >> bit) & 1U) {
                const int index = 8 * stream + bit;
                top_->din[index / 32] |= 1U << (index % 32);
            }
    delivery_.pop_front();
    top_->eval();
    ++words_;
    if (observer_)
        observer_(*this);
}

void LaneBench::read_codes()
{
    codes_.trim = top_->trim;
    codes_.cal = top_->cal;
    codes_.ctle = top_->ctle;
    codes_.pi = pi_from_pins(static_cast<std::uint16_t>(top_->pi_weights), top_->pi_qi, top_->pi_qq);
    if (codes_.pi != top_->pi_code)
        ++pin_mismatches_;
    for (int k = 0; k < alster::slicers; ++k) {
        const unsigned threshold = static_cast<unsigned>((top_->threshold_magnitude >> (7 * k)) & 0x7F);
        const unsigned offset = static_cast<unsigned>((top_->offset_magnitude >> (6 * k)) & 0x3F);
        codes_.threshold[k] = signed_code((top_->threshold_sign >> k) & 1U, threshold);
        codes_.offset[k] = signed_code((top_->offset_sign >> k) & 1U, offset);
    }
}

// APB
// Signals change just after a rising pclk edge; the access phase ends on the second edge.

void LaneBench::wait_pclk_rise()
{
    const long target = pclk_cycles_ + 1;
    while (pclk_cycles_ < target)
        step();
}

void LaneBench::write(unsigned address, std::uint32_t data)
{
    wait_pclk_rise();
    top_->psel = 1;
    top_->penable = 0;
    top_->pwrite = 1;
    top_->paddr = address & 0xFF;
    top_->pwdata = data;
    top_->eval();
    wait_pclk_rise();
    top_->penable = 1;
    top_->eval();
    if (!top_->pready)
        throw std::runtime_error("pready low in a write access");
    wait_pclk_rise();
    top_->psel = 0;
    top_->penable = 0;
    top_->pwrite = 0;
    top_->eval();
}

std::uint32_t LaneBench::read(unsigned address)
{
    wait_pclk_rise();
    top_->psel = 1;
    top_->penable = 0;
    top_->pwrite = 0;
    top_->paddr = address & 0xFF;
    top_->eval();
    wait_pclk_rise();
    top_->penable = 1;
    top_->eval();
    if (!top_->pready)
        throw std::runtime_error("pready low in a read access");
    const std::uint32_t data = top_->prdata;
    wait_pclk_rise();
    top_->psel = 0;
    top_->penable = 0;
    top_->eval();
    return data;
}

}  // namespace logic_bench
