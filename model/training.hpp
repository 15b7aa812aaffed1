#pragma once

#include <array>
#include <deque>
#include <map>
#include <stdexcept>
#include <string>

#include "parameters.hpp"
#include "receiver.hpp"
#include "statistical.hpp"

namespace alster {

class TrainingError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct LoopSettings {
    int latency_words = 2;  // D: votes of word w move the codes of word w + D + 1, as in mm_cdr
    int update_words = 3;  // N: the code moves at most once every N words, held within D + 1 .. 4
    int threshold_votes = 8;  // the code moves once the counted votes sum to this or more either way
    int fast_words = 1024;  // words after the start at a threshold of 1, with the lock detector held
    int lock_span_codes = 3;  // peak to peak of the lock detector's window
    int lock_periods = 255;  // N-word periods within the span before lock is declared
    int acquire_words = 3000;
    int observe_words = 8000;
    int start_code = 0;
    int start_level = 16;  // error slicer code at the start, under every outer level
    int lock_range_codes = 8;  // widest code range in lock
};

// level of slot 0 .. 63 from the word's data streams
int slot_level(const Word& word, int slot);
int error_bit(const Word& word, int bank, int j);  // bank A at slot 8j+5, bank B at 8j+4

std::array<int, slicers> calibrate_offsets(Receiver& receiver, const Parameters& parameters, int ctle, int words_per_step = 8);

class TrainingLoop {
public:
    TrainingLoop(Receiver& receiver, const Parameters& parameters, int ctle, const std::array<int, slicers>& offsets,
                 const LoopSettings& settings);

    Word step();

    long code() const { return applied_code_; }  // unwrapped; the lane sees it modulo 64
    const Codes& applied() const { return applied_; }
    long steps() const { return steps_; }
    bool locked() const { return locked_; }

private:
    Codes codes_for(long code) const;

    Receiver& receiver_;
    const Parameters& parameters_;
    int ctle_;
    std::array<int, slicers> offsets_;
    LoopSettings settings_;
    std::array<long, 2> level_sixteenths_{};
    long code_ = 0;
    long votes_ = 0;
    long steps_ = 0;
    int since_step_ = 0;  // words since the code last moved
    int period_word_ = 0;
    long reference_ = 0;
    long low_ = 0;
    long high_ = 0;
    int steady_ = 0;
    bool locked_ = false;
    std::deque<std::pair<Codes, long>> pending_;
    Codes applied_;
    long applied_code_ = 0;
};

struct Training {
    bool locked = false;
    std::string failure;
    long lock_word = -1;  // word of the acquisition at which the lock detector declared lock
    Codes codes;  // at the end of the run
    std::map<long, long> code_counts;  // unwrapped code, words in the observation
    long code_range = 0;  // peak to peak
    double code_rms = 0.0;
    int lock_code = 0;  // most frequent, modulo 64
    long symbols = 0;  // compared in the observation
    long symbol_errors = 0;
};

// Acquire, then observe the loop in lock. Symbol errors are counted when the receiver is a Link.
Training train(Receiver& receiver, const Parameters& parameters, int ctle, const std::array<int, slicers>& offsets,
               const LoopSettings& settings);

// Phases of the code histogram after the launch of the symbol each bank A sample decides,
// the symbol being the one whose launch puts the mean phase nearest the reference.
PhaseHistogram phases_of(const Parameters& parameters, const std::map<long, long>& code_counts, double reference_ps);

}  // namespace alster
