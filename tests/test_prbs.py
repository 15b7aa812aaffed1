import pytest

from alster.prbs import DEFAULT_SEED, gray_bits, gray_symbols, prbs7, prbs7_symbols


def test_first_bits_from_default_seed():
    # b(n) = b(n-6) xor b(n-7) with seven ones of history
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1, 0, 0, 0, 1, 1, 1, 1]
    assert DEFAULT_SEED == 0x7F
    assert prbs7(len(expected)) == expected


@pytest.mark.parametrize("seed", [0x01, 0x35, 0x40, 0x7F])
def test_recurrence_and_period(seed):
    bits = prbs7(3 * 127, seed)
    history = [(seed >> k) & 1 for k in range(6, -1, -1)]  # oldest first
    full = history + bits
    for n in range(7, len(full)):
        assert full[n] == full[n - 6] ^ full[n - 7]
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    windows = {tuple(bits[k:k + 7]) for k in range(127)}
    assert len(windows) == 127 and (0,) * 7 not in windows


def test_seed_sets_phase_only():
    reference = prbs7(254)
    other = prbs7(127, 0x01)
    assert other != reference[:127]
    assert any(reference[k:k + 127] == other for k in range(127))


@pytest.mark.parametrize("seed", [0, 128, -1, 1.0])
def test_bad_seed(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed)


def test_gray_mapping_msb_first():
    assert gray_symbols([0, 0, 0, 1, 1, 1, 1, 0]) == [-3, -1, 1, 3]
    assert gray_symbols([0, 1]) == [-1]
    assert gray_symbols([1, 0]) == [3]


def test_gray_inverse():
    assert gray_bits([-3, -1, 1, 3]) == [0, 0, 0, 1, 1, 1, 1, 0]
    assert gray_bits([3, -1]) == [1, 0, 0, 1]
    assert gray_bits(prbs7_symbols(127)) == prbs7(254)


def test_adjacent_levels_differ_by_one_bit():
    levels = [-3, -1, 1, 3]
    for low, high in zip(levels, levels[1:]):
        a, b = gray_bits([low]), gray_bits([high])
        assert sum(x != y for x, y in zip(a, b)) == 1


def test_prbs_symbols_use_two_periods():
    symbols = prbs7_symbols(127)
    assert len(symbols) == 127
    assert symbols[:4] == [-3, -3, -3, 3]


@pytest.mark.parametrize("symbols", [[0], [2], [-2, 1], [4]])
def test_gray_bits_rejects_other_levels(symbols):
    with pytest.raises(ValueError):
        gray_bits(symbols)


@pytest.mark.parametrize("bits", [[1], [0, 1, 1], [2, 0], [0, -1]])
def test_gray_symbols_rejects_bad_bits(bits):
    with pytest.raises(ValueError):
        gray_symbols(bits)
