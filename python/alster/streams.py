import numpy as np


class StreamError(ValueError):
    pass


def rising_edges(time, volts, threshold):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.shape != volts.shape or time.ndim != 1 or time.size < 2:
        raise StreamError("clock and time must be equal 1-D arrays")
    if not np.all(np.isfinite(volts)):
        raise StreamError("clock holds a value that is not finite")
    below = volts < threshold
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (threshold - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, clock, streams, threshold, after=0.0):
    """Bits of each CMOS stream at the clock's rising edges later than `after`.

    Returns the edge times, a dict of bit arrays and the smallest distance of any
    sampled stream from the threshold (volts).
    """
    edges = rising_edges(time, clock, threshold)
    edges = edges[edges > after]
    if edges.size == 0:
        raise StreamError("the clock has no rising edge in the window")
    bits, margin = {}, np.inf
    for name, volts in streams.items():
        volts = np.asarray(volts, dtype=float)
        if volts.shape != np.shape(time) or not np.all(np.isfinite(volts)):
            raise StreamError(f"stream {name} is garbled")
        values = np.interp(edges, time, volts)
        bits[name] = (values > threshold).astype(int)
        margin = min(margin, float(np.min(np.abs(values - threshold))))
    return edges, bits, margin


def compare(bits, plan, msb, lsb, offsets, first=0, last=None):
    """Symbol errors of the data streams against the sent bits.

    plan maps each divider state to {stream: (symbol phase, 'msb' or 'lsb')}: sample m
    of a stream carries symbol 8 * m + phase + offset. The state and offset with the
    fewest wrong bits are taken. Symbols from `first` to `last` (sent index) are judged.
    """
    msb = np.asarray(msb, dtype=int)
    lsb = np.asarray(lsb, dtype=int)
    if msb.shape != lsb.shape:
        raise StreamError("msb and lsb must be equal arrays")
    last = msb.size if last is None else last
    best = None
    for state, streams in plan.items():
        if set(streams) - set(bits):
            raise StreamError(f"plan names streams that were not sampled: {sorted(set(streams) - set(bits))}")
        for offset in offsets:
            wrong = {}
            seen = {}
            for name, (phase, kind) in streams.items():
                got = bits[name]
                index = 8 * np.arange(got.size) + phase + offset
                keep = (index >= first) & (index < last)
                sent = (msb if kind == "msb" else lsb)[index[keep]]
                for k, ok in zip(index[keep], got[keep] == sent):
                    seen.setdefault(int(k), set()).add(kind)
                    if not ok:
                        wrong.setdefault(int(k), set()).add(name)
            checked = [k for k, kinds in seen.items() if kinds == {"msb", "lsb"}]
            errors = sorted(k for k in wrong if k in checked)
            bad_bits = sum(len(names) for names in wrong.values())
            key = (bad_bits, -len(checked))
            if best is None or key < best[0]:
                best = (key, state, offset, errors, len(checked))
    if best is None:
        raise StreamError("no state or offset to try")
    _, state, offset, errors, checked = best
    return {"state": state, "offset": offset, "errors": errors, "checked": checked}


def error_index(bits, symbols, offset, candidates):
    """Symbol phase at which an error stream's ones fall on +3 symbols.

    Each phase is scored by its ones on other symbols (strays), then by its zeros on +3
    symbols (misses): an error slicer under every +3 level reads one on each of them, one at
    the outer level on about half. Returns the best phase with its counts. The phase is None
    when no one falls on a +3 symbol, or when another phase scores as well.
    """
    symbols = np.asarray(symbols)
    bits = np.asarray(bits, dtype=int)
    scored = []
    for phase in candidates:
        index = 8 * np.arange(bits.size) + phase + offset
        keep = (index >= 0) & (index < symbols.size)
        top = symbols[index[keep]] == 3
        ones = bits[keep] == 1
        stray = int(np.sum(ones & ~top))
        miss = int(np.sum(~ones & top))
        hits = int(np.sum(ones & top))
        scored.append(((stray, miss, -hits), phase, stray, miss, hits))
    if not scored:
        raise StreamError("no candidate phase")
    scored.sort(key=lambda entry: entry[0])
    key, phase, stray, miss, hits = scored[0]
    if hits == 0 or (len(scored) > 1 and scored[1][0] == key):
        phase = None
    return {"phase": phase, "stray": stray, "miss": miss, "hits": hits}
