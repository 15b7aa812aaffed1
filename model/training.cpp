#include "training.hpp"

#include <algorithm>
#include <cmath>
#include <vector>

#include "link.hpp"

namespace alster {

namespace {

int sign(long value)
{
    return (value > 0) - (value < 0);
}

int clamp(long value, int low, int high)
{
    return static_cast<int>(std::min<long>(std::max<long>(value, low), high));
}

long modulo(long value, long base)
{
    return ((value % base) + base) % base;
}

// ones read by slicer k over one word, with the other outer data slicer of its bank parked
int ones(const Word& word, int k)
{
    const int bank = k / 4;
    const int role = k % 4;
    int count = 0;
    if (role == 3) {
        for (int j = 0; j < 8; ++j)
            count += error_bit(word, bank, j);
        return count;
    }
    for (int slot = bank == 0 ? 1 : 0; slot < word_symbols; slot += 2) {
        const int stream = slot % 8;
        const int bit = slot / 8;
        const int msb = (word[stream] >> bit) & 1;
        const int lsb = (word[8 + stream] >> bit) & 1;
        if (role == 1)
            count += msb;
        else if (role == 0)
            count += lsb;  // t3 parked at its highest code reads 0
        else
            count += 1 - lsb;  // t1 parked at its lowest code reads 1
    }
    return count;
}

int decisions_per_word(int k)
{
    return k % 4 == 3 ? 8 : word_symbols / 2;
}

}  // namespace

int slot_level(const Word& word, int slot)
{
    const int stream = slot % 8;
    const int bit = slot / 8;
    return gray_level((word[stream] >> bit) & 1, (word[8 + stream] >> bit) & 1);
}

int error_bit(const Word& word, int bank, int j)
{
    return (word[bank == 0 ? 16 : 17] >> j) & 1;
}

// OFFSET CALIBRATION
// Each slicer's offset code is bisected with the input shorted and every threshold at 0: the
// smallest code at which the slicer reads 1 on half its decisions or fewer. t1 is searched with
// t3 parked at +127, and t3 with t1 parked at -127, because LSB = t1 xor t3.

std::array<int, slicers> calibrate_offsets(Receiver& receiver, const Parameters& parameters, int ctle, int words_per_step)
{
    std::array<int, slicers> result{};
    const std::array<std::array<int, 6>, 2> rounds = {{{0, 1, 3, 4, 5, 7}, {2, 6, -1, -1, -1, -1}}};
    for (int round = 0; round < 2; ++round) {
        std::array<int, slicers> low, high;
        low.fill(-63);
        high.fill(64);
        auto run = [&](const std::array<int, slicers>& trial) {
            Codes codes;
            codes.cal = true;
            codes.ctle = ctle;
            codes.trim = parameters.trim;
            codes.offset = trial;
            for (int bank = 0; bank < 2; ++bank) {
                if (round == 0)
                    codes.threshold[4 * bank + 2] = 127;
                else
                    codes.threshold[4 * bank + 0] = -127;
            }
            std::array<int, slicers> counted{};
            for (int word = 0; word < words_per_step; ++word) {
                const Word bits = receiver.next_word(codes);
                for (int k = 0; k < slicers; ++k)
                    counted[k] += ones(bits, k);
            }
            return counted;
        };
        for (int iteration = 0; iteration < 7; ++iteration) {
            std::array<int, slicers> trial = result;
            for (int k : rounds[round])
                if (k >= 0)
                    trial[k] = (low[k] + high[k]) >> 1;
            const std::array<int, slicers> counted = run(trial);
            for (int k : rounds[round]) {
                if (k < 0)
                    continue;
                if (2 * counted[k] <= decisions_per_word(k) * words_per_step)
                    high[k] = trial[k];
                else
                    low[k] = trial[k] + 1;
            }
        }
        // the code found or the one below it, whichever reads nearer half ones
        std::array<int, slicers> found = result, below = result;
        for (int k : rounds[round])
            if (k >= 0) {
                found[k] = std::min(low[k], 63);
                below[k] = std::max(low[k] - 1, -63);
            }
        const std::array<int, slicers> at_found = run(found);
        const std::array<int, slicers> at_below = run(below);
        for (int k : rounds[round]) {
            if (k < 0)
                continue;
            const int half = decisions_per_word(k) * words_per_step;  // twice the count at half ones
            if (low[k] > 63 || (low[k] == -63 && 2 * at_below[k] <= half))
                throw TrainingError(std::string("slicer ") + slicer_names[k] + ": no offset code from -63 to 63 nulls its offset");
            result[k] = low[k] > -63 && std::abs(2 * at_below[k] - half) < std::abs(2 * at_found[k] - half) ? low[k] - 1 : low[k];
        }
    }
    return result;
}

// LEVEL AND CDR LOOP

TrainingLoop::TrainingLoop(Receiver& receiver, const Parameters& parameters, int ctle, const std::array<int, slicers>& offsets,
                           const LoopSettings& settings)
    : receiver_(receiver), parameters_(parameters), ctle_(ctle), offsets_(offsets), settings_(settings)
{
    if (settings_.latency_words < 0 || settings_.latency_words > 3)
        throw TrainingError("the loop latency must be 0 to 3 words");
    if (settings_.update_words <= settings_.latency_words || settings_.update_words > 4)
        throw TrainingError("the update period must be from the latency plus one to 4 words");
    if (settings_.threshold_votes < 1)
        throw TrainingError("the vote threshold must be at least 1");
    level_sixteenths_.fill(16L * settings_.start_level);
    code_ = settings_.start_code;
    reference_ = code_;
    for (int k = 0; k <= settings_.latency_words; ++k)
        pending_.emplace_back(codes_for(code_), code_);
}

Codes TrainingLoop::codes_for(long code) const
{
    Codes codes;
    codes.cal = false;
    codes.ctle = ctle_;
    codes.trim = parameters_.trim;
    codes.pi = static_cast<int>(modulo(code, pi_codes));
    codes.offset = offsets_;
    for (int bank = 0; bank < 2; ++bank) {
        const int level = clamp(std::lround(level_sixteenths_[bank] / 16.0), 1, 127);
        const double level_v = level * parameters_.slicer[4 * bank + 3].threshold_step_v;
        codes.threshold[4 * bank + 3] = level;
        codes.threshold[4 * bank + 2] = clamp(std::lround(2.0 / 3.0 * level_v / parameters_.slicer[4 * bank + 2].threshold_step_v), -127, 127);
        codes.threshold[4 * bank + 1] = 0;
        codes.threshold[4 * bank + 0] = clamp(-std::lround(2.0 / 3.0 * level_v / parameters_.slicer[4 * bank + 0].threshold_step_v), -127, 127);
    }
    return codes;
}

Word TrainingLoop::step()
{
    applied_ = pending_.front().first;
    applied_code_ = pending_.front().second;
    pending_.pop_front();
    const Word word = receiver_.next_word(applied_);

    // votes on the error slicers' symbols decided at +3; the D words after a step were sampled
    // before it and are not counted, as in mm_cdr
    const bool fresh = since_step_ >= settings_.latency_words;
    std::array<long, 2> level_votes{};
    for (int bank = 0; bank < 2; ++bank) {
        for (int j = 0; j < 8; ++j) {
            const int slot = 8 * j + (bank == 0 ? 5 : 4);
            if (slot_level(word, slot) != 3)
                continue;
            const int error = error_bit(word, bank, j) ? 1 : -1;
            level_votes[bank] += error;
            // sampling late makes h-1 larger than h1, and the error then follows the next symbol;
            // the data are signs, as the logic sees them
            const int earlier = msb_of(slot_level(word, slot - 1));
            const int later = msb_of(slot_level(word, slot + 1));
            if (fresh)
                votes_ += error * (earlier - later);
        }
    }

    // whole steps while the levels are acquired, then a sixteenth of a step a word
    const int gear = steps_ < settings_.acquire_words / 4 ? 16 : 1;
    for (int bank = 0; bank < 2; ++bank)
        level_sixteenths_[bank] = std::clamp<long>(level_sixteenths_[bank] + gear * sign(level_votes[bank]), 16, 16 * 127);

    // at most one step every N words, and only once the votes since the last step reach the
    // threshold; while the code holds, its votes are kept
    ++steps_;
    const bool fast = steps_ <= settings_.fast_words;
    if (++since_step_ >= settings_.update_words && std::labs(votes_) >= (fast ? 1 : settings_.threshold_votes)) {
        code_ += sign(votes_);
        votes_ = 0;
        since_step_ = 0;
    }

    // lock detector: the code within the span peak to peak for the set number of N-word periods
    if (fast) {
        period_word_ = 0;
        reference_ = code_;
    } else if (++period_word_ >= settings_.update_words) {
        period_word_ = 0;
        const long low = std::min(low_, code_ - reference_), high = std::max(high_, code_ - reference_);
        if (high - low > settings_.lock_span_codes) {
            reference_ = code_;
            low_ = high_ = 0;
            steady_ = 0;
        } else {
            low_ = low;
            high_ = high;
            if (steady_ >= settings_.lock_periods)
                locked_ = true;
            else
                ++steady_;
        }
    }
    pending_.emplace_back(codes_for(code_), code_);
    return word;
}

// TRAINING RUN

Training train(Receiver& receiver, const Parameters& parameters, int ctle, const std::array<int, slicers>& offsets,
               const LoopSettings& settings)
{
    TrainingLoop loop(receiver, parameters, ctle, offsets, settings);
    long lock_word = -1;
    for (int word = 0; word < settings.acquire_words; ++word) {
        loop.step();
        if (lock_word < 0 && loop.locked())
            lock_word = word;
    }

    if (settings.observe_words < 2)
        throw TrainingError("the loop needs at least two words of observation");
    Training result;
    result.lock_word = lock_word;
    Link* link = dynamic_cast<Link*>(&receiver);
    std::vector<long> codes;
    std::array<int, 2> level_low = {127, 127}, level_high = {0, 0};
    for (int word = 0; word < settings.observe_words; ++word) {
        const Word bits = loop.step();
        codes.push_back(loop.code());
        ++result.code_counts[loop.code()];
        for (int bank = 0; bank < 2; ++bank) {
            level_low[bank] = std::min(level_low[bank], loop.applied().threshold[4 * bank + 3]);
            level_high[bank] = std::max(level_high[bank], loop.applied().threshold[4 * bank + 3]);
        }
        if (link) {
            for (int slot = 0; slot < word_symbols; ++slot)
                result.symbol_errors += slot_level(bits, slot) != link->sent()[slot];
            result.symbols += word_symbols;
        }
    }
    result.codes = loop.applied();

    const auto [lowest, highest] = std::minmax_element(codes.begin(), codes.end());
    result.code_range = *highest - *lowest;
    double mean = 0.0, square = 0.0;
    for (long code : codes)
        mean += static_cast<double>(code);
    mean /= static_cast<double>(codes.size());
    for (long code : codes)
        square += (code - mean) * (code - mean);
    result.code_rms = std::sqrt(square / static_cast<double>(codes.size()));
    long most = 0;
    for (const auto& [code, count] : result.code_counts)
        if (count > most) {
            most = count;
            result.lock_code = static_cast<int>(modulo(code, pi_codes));
        }

    // LOCK
    // the code stays within a few steps and does not walk, and both levels settle inside the DAC
    const std::size_t half = codes.size() / 2;
    double first = 0.0, second = 0.0;
    for (std::size_t k = 0; k < codes.size(); ++k)
        (k < half ? first : second) += static_cast<double>(codes[k]);
    first /= static_cast<double>(half);
    second /= static_cast<double>(codes.size() - half);
    if (lock_word < 0)
        result.failure = "the lock detector declares no lock in " + std::to_string(settings.acquire_words) + " words";
    else if (result.code_range > settings.lock_range_codes)
        result.failure = "the interpolator code spans " + std::to_string(result.code_range) + " codes in lock, more than " +
                         std::to_string(settings.lock_range_codes);
    else if (std::fabs(second - first) > 1.0)
        result.failure = "the interpolator code walks by " + std::to_string(second - first) + " codes over the observation";
    for (int bank = 0; bank < 2 && result.failure.empty(); ++bank) {
        if (level_high[bank] - level_low[bank] > 4)
            result.failure = std::string("the outer level of bank ") + (bank == 0 ? "A" : "B") + " does not settle";
        else if (level_low[bank] <= 1 || level_high[bank] >= 127)
            result.failure = std::string("the outer level of bank ") + (bank == 0 ? "A" : "B") + " runs to the end of its DAC";
    }
    result.locked = result.failure.empty();
    return result;
}

PhaseHistogram phases_of(const Parameters& parameters, const std::map<long, long>& code_counts, double reference_ps)
{
    PhaseHistogram phases;
    double mean = 0.0, total = 0.0;
    for (const auto& [code, count] : code_counts) {
        const double instant = parameters.sampling.instant_ps(code);
        phases.emplace_back(instant, static_cast<double>(count));
        mean += instant * static_cast<double>(count);
        total += static_cast<double>(count);
    }
    if (total <= 0.0)
        throw TrainingError("no code to take phases from");
    mean /= total;
    const double symbol = std::round((mean - reference_ps) / unit_interval_ps);
    for (auto& entry : phases)
        entry.first -= symbol * unit_interval_ps;
    return phases;
}

}  // namespace alster
