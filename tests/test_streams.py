import numpy as np
import pytest

from alster import streams

VDD = 1.2
BIT = 500e-12
STEP = 5e-12


def cmos_wave(bits, delay=0.0, edge=40e-12):
    time = np.arange(0, (len(bits) + 2) * BIT, STEP)
    index = np.clip(((time - delay) // BIT).astype(int), 0, len(bits) - 1)
    level = np.asarray(bits, dtype=float)[index] * VDD
    # finite edges keep the test honest about where the threshold is crossed
    kernel = np.ones(int(edge / STEP)) / int(edge / STEP)
    return time, np.convolve(level, kernel, mode="same")


def clock_wave(count, delay):
    time = np.arange(0, (count + 2) * BIT, STEP)
    phase = ((time - delay) % BIT) / BIT
    return time, np.where(phase < 0.5, VDD, 0.0)


def plan_for(phases):
    plan = {}
    for state, shift in enumerate(phases):
        plan[state] = {}
        for phase in range(8):
            plan[state][f"m{phase}"] = ((phase + shift) % 8, "msb")
            plan[state][f"l{phase}"] = ((phase + shift) % 8, "lsb")
    return plan


def sent(count=400, seed=5):
    rng = np.random.default_rng(seed)
    return rng.integers(0, 2, count), rng.integers(0, 2, count)


def streams_from(msb, lsb, shift, offset, samples=40):
    bits = {}
    for phase in range(8):
        index = 8 * np.arange(samples) + (phase + shift) % 8 + offset
        bits[f"m{phase}"] = msb[index].copy()
        bits[f"l{phase}"] = lsb[index].copy()
    return bits


def test_edges_and_sampling_mid_bit():
    pattern = [0, 1, 1, 0, 1, 0, 0, 1, 1, 1]
    time, data = cmos_wave(pattern)
    _, clock = clock_wave(len(pattern), delay=0.0)
    # clock rises at k*BIT; data bit k sits from k*BIT to (k+1)*BIT, so shift the clock
    _, clock = clock_wave(len(pattern), delay=BIT / 2)
    edges, bits, margin = streams.sample(time, clock, {"d": data}, VDD / 2)
    assert edges[0] == pytest.approx(BIT / 2, abs=STEP)
    assert list(bits["d"][: len(pattern)]) == pattern
    assert margin > 0.5


def test_falling_edge_is_not_taken():
    time, clock = clock_wave(6, delay=0.0)
    edges = streams.rising_edges(time, clock, VDD / 2)
    falling = streams.rising_edges(time, VDD - clock, VDD / 2)
    # the clock is high over the first half of each bit, so it rises at whole bits
    assert np.allclose(edges / BIT, np.round(edges / BIT), atol=0.02)
    assert np.allclose(falling / BIT - 0.5, np.round(falling / BIT - 0.5), atol=0.02)


def test_compare_finds_state_and_offset_with_no_errors():
    msb, lsb = sent()
    bits = streams_from(msb, lsb, shift=3, offset=17)
    result = streams.compare(bits, plan_for([0, 3, 5]), msb, lsb, range(0, 40))
    assert result["state"] == 1
    assert result["offset"] == 17
    assert result["errors"] == []
    assert result["checked"] >= 8 * 39


def test_compare_counts_a_flipped_bit_once_per_symbol():
    msb, lsb = sent()
    bits = streams_from(msb, lsb, shift=0, offset=9)
    bits["m2"][5] ^= 1
    bits["l2"][5] ^= 1
    bits["l6"][7] ^= 1
    result = streams.compare(bits, plan_for([0, 4]), msb, lsb, range(0, 20))
    assert result["offset"] == 9
    assert result["errors"] == [9 + 8 * 5 + 2, 9 + 8 * 7 + 6]


def test_one_stream_a_symbol_late_is_an_error_not_a_new_offset():
    msb, lsb = sent()
    bits = streams_from(msb, lsb, shift=0, offset=9)
    index = 8 * np.arange(40) + 3 + 9 + 1
    bits["m3"] = msb[index]
    result = streams.compare(bits, plan_for([0]), msb, lsb, range(0, 20))
    assert result["offset"] == 9
    assert len(result["errors"]) > 10


def test_window_limits_the_symbols_judged():
    msb, lsb = sent()
    bits = streams_from(msb, lsb, shift=0, offset=0)
    result = streams.compare(bits, plan_for([0]), msb, lsb, [0], first=16, last=16 + 127)
    assert result["checked"] == 127


def test_error_index_in_both_orders():
    rng = np.random.default_rng(1)
    symbols = rng.choice([-3, -1, 1, 3], size=800)
    for phase in (2, 6):
        index = 8 * np.arange(90) + phase + 4
        bits = ((symbols[index] == 3) & (rng.random(90) < 0.5)).astype(int)
        result = streams.error_index(bits, symbols, 4, range(8))
        assert result["phase"] == phase
        assert result["stray"] == 0


def test_error_index_takes_misses_after_strays():
    # phases 3 and 7 both put every one on a +3 symbol; only phase 3 misses none
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0, 1, 0, 0, 1] * 2)
    symbols = np.full(200, -1)
    for sample, bit in enumerate(bits):
        if bit:
            symbols[8 * sample + 3] = 3
            symbols[8 * sample + 7] = 3
    symbols[8 * 1 + 7] = 3
    symbols[8 * 4 + 7] = 3
    result = streams.error_index(bits, symbols, 0, range(8))
    assert result["phase"] == 3
    assert (result["stray"], result["miss"], result["hits"]) == (0, 0, 12)
    assert streams.error_index(bits, symbols, 2, range(-8, 8))["phase"] == 1
    assert streams.error_index(bits, symbols, 0, [7, 3])["phase"] == 3


def test_error_index_without_ones_or_with_a_tie_has_no_phase():
    symbols = np.array([3, -1, 1, -3] * 40)
    assert streams.error_index(np.zeros(20, dtype=int), symbols, 0, range(8))["phase"] is None
    # a period of four puts +3 under phases 0 and 4 alike
    bits = np.ones(20, dtype=int)
    result = streams.error_index(bits, symbols, 0, range(8))
    assert result["phase"] is None
    assert result["stray"] == 0


def test_garbled_streams_fail():
    time, data = cmos_wave([0, 1, 0, 1])
    _, clock = clock_wave(4, delay=BIT / 2)
    bad = data.copy()
    bad[3] = np.nan
    with pytest.raises(streams.StreamError):
        streams.sample(time, clock, {"d": bad}, VDD / 2)
    with pytest.raises(streams.StreamError):
        streams.sample(time, clock, {"d": data[:-1]}, VDD / 2)
    with pytest.raises(streams.StreamError):
        streams.sample(time, np.zeros_like(clock), {"d": data}, VDD / 2)
    msb, lsb = sent()
    with pytest.raises(streams.StreamError):
        streams.compare({"m0": msb[:10]}, plan_for([0]), msb, lsb, [0])
