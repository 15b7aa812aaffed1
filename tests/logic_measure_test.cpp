#include <cmath>
#include <cstdio>
#include <functional>
#include <iostream>
#include <string>
#include <vector>

#include "link.hpp"
#include "measure.hpp"
#include "parameters.hpp"

using namespace logic_bench;

namespace {

int failures = 0;
int checks = 0;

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

void fails(const std::function<void()>& action, const std::string& what)
{
    try {
        action();
    } catch (const std::exception&) {
        return;
    }
    check(false, what + ": no error");
}

// PINS

void test_pins()
{
    check(signed_code(true, 5) == 5 && signed_code(false, 5) == -5, "sign pin high for a positive code");
    check(signed_code(true, 0) == 0 && signed_code(false, 0) == 0, "code 0 with either sign");

    // every code through the decoder of mm_cdr and back
    int wrong = 0;
    for (int code = 0; code < 64; ++code) {
        const int quadrant = code / 16;
        const int step = code % 16;
        const int units = quadrant % 2 ? 16 - step : step;
        const std::uint16_t weights = static_cast<std::uint16_t>((1U << units) - 1U);
        const bool qi = quadrant == 1 || quadrant == 2;
        const bool qq = quadrant >= 2;
        wrong += pi_from_pins(weights, qi, qq) != code;
    }
    check(wrong == 0, "64 codes decoded from their pins, " + std::to_string(wrong) + " wrong");
    check(pi_from_pins(0x0007, false, false) == 3 && pi_from_pins(0x0007, true, false) == 29, "quadrants 0 and 1 apart");
    fails([] { pi_from_pins(0x0005, false, false); }, "a weight pattern with a gap");
    fails([] { pi_from_pins(0xFFFF, false, false); }, "all sixteen units in quadrant 0");
    fails([] { pi_from_pins(0x0000, true, false); }, "no unit in quadrant 1");
}

// PRBS7 RULE

std::vector<int> prbs_bits(int count)
{
    std::vector<int> bits;
    unsigned state = 0x7F;
    for (int k = 0; k < count; ++k) {
        const unsigned bit = ((state >> 6) ^ (state >> 5)) & 1U;
        state = ((state << 1) | bit) & 0x7FU;
        bits.push_back(static_cast<int>(bit));
    }
    return bits;
}

void test_prbs_check()
{
    std::vector<int> bits = prbs_bits(1000);
    PrbsCheck clean;
    clean.push(std::vector<int>(bits.begin(), bits.begin() + 300));
    clean.push(std::vector<int>(bits.begin() + 300, bits.end()));
    check(clean.violations() == 0 && clean.bits_checked() == 993, "a clean stream in two parts, 993 bits checked");

    bits[500] ^= 1;
    PrbsCheck flipped;
    flipped.push(bits);
    check(flipped.violations() == 3, "one flipped bit breaks the rule three times, not " + std::to_string(flipped.violations()));

    // a slipped symbol (two bits dropped) breaks it too
    std::vector<int> slipped = prbs_bits(1000);
    slipped.erase(slipped.begin() + 600, slipped.begin() + 602);
    PrbsCheck slip;
    slip.push(slipped);
    check(slip.violations() > 0, "two dropped bits break the rule");

    PrbsCheck garbled;
    fails([&] { garbled.push({0, 1, 2}); }, "a bit of 2");
    PrbsCheck restart;
    restart.push(bits);
    restart.restart();
    check(restart.violations() == 0 && restart.bits_checked() == 0, "restart clears the counts");
}

// CODE TRACK

void test_code_track()
{
    CodeTrack upward;
    for (int code : {61, 62, 63, 0, 1, 0, 63})
        upward.add(code);
    check(upward.span() == 4, "61 to 1 through the wrap spans 4 codes, not " + std::to_string(upward.span()));
    check(upward.wraps_up() == 1 && upward.wraps_down() == 1, "one wrap each way");
    check(upward.mode() == 0 || upward.mode() == 63, "the most frequent code at the wrap");

    CodeTrack counts;
    counts.add(10, 3);
    counts.add(11, 1);
    near(counts.mean(), 10.25, 1e-12, "mean of 10, 10, 10, 11");
    near(counts.rms(), std::sqrt(3 * 0.0625 + 0.5625) / 2.0, 1e-12, "rms of 10, 10, 10, 11");
    check(counts.mode() == 10, "mode 10");

    // the mode in both orders of unequal counts
    CodeTrack first, second;
    first.add(20, 5);
    first.add(21, 2);
    second.add(21, 2);
    second.add(20, 5);
    check(first.mode() == 20 && second.mode() == 20, "the larger count wins in either order");
    CodeTrack tie;
    tie.add(12, 2);
    tie.add(11, 2);
    check(tie.mode() == 11, "the lower code on a tie");

    check(code_distance(62, 1) == 3 && code_distance(1, 62) == -3 && code_distance(5, 9) == 4, "distances round the wrap");
    fails([] { code_distance(64, 0); }, "a code of 64");

    CodeTrack a, b, c;
    a.add(10, 1);
    a.add(11, 1);
    b.add(11, 1);
    b.add(12, 1);
    c.add(40, 4);
    near(histogram_distance(a, a), 0.0, 1e-12, "a histogram against itself");
    near(histogram_distance(a, b), 0.5, 1e-12, "half the words on a shared code");
    near(histogram_distance(b, a), 0.5, 1e-12, "the same in the other order");
    near(histogram_distance(a, c), 1.0, 1e-12, "no shared code");

    CodeTrack empty;
    fails([&] { empty.span(); }, "the span of nothing");
    fails([&] { histogram_distance(a, empty); }, "a distance to nothing");
    fails([&] { empty.add(64); }, "a code of 64");
    fails([&] { empty.add(3, 0); }, "a code held for no word");
}

// OUTER LEVEL

alster::Parameters flat(double main, double h1)
{
    // a flat main cursor over +-10 ps of 1000 ps, a flat h1 one UI later, nothing else
    alster::Pulse pulse;
    for (int which = 0; which < 2; ++which)
        for (int t = 0; t < 2500; ++t) {
            const double u = t - 1000.0;
            double value = 0.0;
            if (std::fabs(u) <= 10.0)
                value = main;
            else if (std::fabs(u - alster::unit_interval_ps) <= 10.0)
                value = h1;
            pulse.bank[which].push_back(value);
        }
    alster::Parameters parameters;
    parameters.folder = "flat";
    parameters.corner = "flat";
    parameters.pulses[0] = pulse;
    parameters.sampling = alster::SamplingTable({0, 16, 32, 48}, {0.0, 31.25, 62.5, 93.75});
    return parameters;
}

void test_outer_level()
{
    // with no ISI the median +3 input is the main cursor, scaled by the gain
    const alster::Link clean(flat(0.150, 0.0));
    near(outer_level_v(clean, 0, 0, 1000.0, 1.0), 0.150, 1e-12, "main cursor without ISI");
    near(outer_level_v(clean, 0, 1, 1000.0, 0.83), 0.1245, 1e-12, "gain 0.83 on bank B");
    near(outer_level_v(clean, 0, 0, 1000.0 + 31.0, 1.0), 0.0, 1e-12, "between the cursors");

    // a positive h1 adds h1 x (level of the symbol before) / 3; the median over the +3
    // symbols of PRBS7 is one of the four offsets, and both signs of h1 move it apart
    const alster::Link up(flat(0.150, 0.030));
    const alster::Link down(flat(0.150, -0.030));
    const double high = outer_level_v(up, 0, 0, 1000.0, 1.0);
    const double low = outer_level_v(down, 0, 0, 1000.0, 1.0);
    near(high - 0.150, -(low - 0.150), 1e-12, "h1 of either sign moves the median by the same amount");
    check(std::fabs(high - 0.150) <= 0.030 + 1e-12, "the median moves by at most h1");

    fails([&] { outer_level_v(clean, 0, 2, 1000.0, 1.0); }, "a bank of 2");
    fails([&] { outer_level_v(clean, 5, 0, 1000.0, 1.0); }, "a CTLE code without a pulse");
}

}  // namespace

int main()
{
    const std::pair<const char*, void (*)()> tests[] = {
        {"pins", test_pins},
        {"prbs check", test_prbs_check},
        {"code track", test_code_track},
        {"outer level", test_outer_level},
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
