DEFAULT_SEED = 0x7F  # all ones

# Gray code of the lane, first bit MSB
GRAY_LEVELS = {(0, 0): -3, (0, 1): -1, (1, 1): 1, (1, 0): 3}
LEVEL_BITS = {level: bits for bits, level in GRAY_LEVELS.items()}


def prbs7(count, seed=DEFAULT_SEED):
    """Bits of x^7 + x^6 + 1. The register holds the last seven bits, newest in bit 0,
    so the seed is the history ahead of the first bit and must be nonzero."""
    if not isinstance(seed, int) or not 0 < seed < 0x80:
        raise ValueError(f"PRBS7 seed must be 1 to 127, got {seed!r}")
    if count < 0:
        raise ValueError(f"bit count must not be negative, got {count}")
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def gray_symbols(bits):
    bits = list(bits)
    if len(bits) % 2:
        raise ValueError(f"Gray mapping needs an even number of bits, got {len(bits)}")
    symbols = []
    for msb, lsb in zip(bits[0::2], bits[1::2]):
        if msb not in (0, 1) or lsb not in (0, 1):
            raise ValueError(f"not a bit pair: {msb!r}, {lsb!r}")
        symbols.append(GRAY_LEVELS[(msb, lsb)])
    return symbols


def gray_bits(symbols):
    bits = []
    for level in symbols:
        if level not in LEVEL_BITS:
            raise ValueError(f"not a PAM4 level: {level!r}")
        bits.extend(LEVEL_BITS[level])
    return bits


def prbs7_symbols(count, seed=DEFAULT_SEED):
    return gray_symbols(prbs7(2 * count, seed))
