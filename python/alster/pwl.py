from dataclasses import dataclass

from alster.prbs import DEFAULT_SEED, prbs7, gray_symbols

UI = 62.5e-12
EDGE_20_80 = 15e-12
RAMP = EDGE_20_80 / 0.6  # 0-100 % of the linear ramp, 25 ps
SWING = 0.8  # V peak-to-peak differential into a matched 100 ohm load
T0 = 100e-12  # default launch: ramp of symbol 0 starts here
OUTER = 3


@dataclass(frozen=True)
class Stimulus:
    symbols: tuple  # ideal sent levels, -3 to +3
    bits: tuple  # PRBS bits, two a symbol, MSB first
    t0: float
    pwl_p: str
    pwl_n: str


def open_circuit(level, swing=SWING):
    """Differential open-circuit voltage of a level. The 50 ohm source halves it into the
    load, so the outer levels reach the load at +-swing/2."""
    if not -OUTER <= level <= OUTER:
        raise ValueError(f"level {level!r} outside -{OUTER} to +{OUTER}")
    return swing * level / OUTER


def waveform(levels, t0=T0, ui=UI, ramp=RAMP, swing=SWING):
    """Breakpoints (times, differential open-circuit volts). The source sits at zero until
    t0, and symbol k ramps linearly from t0 + k*ui to t0 + k*ui + ramp, then holds."""
    levels = list(levels)
    if not levels:
        raise ValueError("no symbols")
    if t0 <= 0:
        raise ValueError(f"launch time must be positive, got {t0!r}")
    if not 0 < ramp < ui:
        raise ValueError(f"ramp {ramp!r} must lie between 0 and the unit interval {ui!r}")
    times = [0.0, t0]
    values = [0.0, 0.0]
    for k, level in enumerate(levels):
        volts = open_circuit(level, swing)
        times += [t0 + k * ui + ramp, t0 + (k + 1) * ui]
        values += [volts, volts]
    return times, values


def pwl_text(times, values):
    pairs = " ".join(f"{t:.12g} {v:.9g}" for t, v in zip(times, values))
    return f"pwl({pairs})"


def sources(levels, t0=T0, ui=UI, ramp=RAMP, swing=SWING, vcm=0.0):
    """pwl(...) texts of the p and n open-circuit sources around the common mode vcm."""
    times, values = waveform(levels, t0, ui, ramp, swing)
    vp = [vcm + v / 2 for v in values]
    vn = [vcm - v / 2 for v in values]
    return pwl_text(times, vp), pwl_text(times, vn)


def prbs7_stimulus(count=127, seed=DEFAULT_SEED, t0=T0, vcm=0.0):
    bits = prbs7(2 * count, seed)
    symbols = gray_symbols(bits)
    pwl_p, pwl_n = sources(symbols, t0=t0, vcm=vcm)
    return Stimulus(tuple(symbols), tuple(bits), t0, pwl_p, pwl_n)
