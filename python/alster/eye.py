import numpy as np

LEVELS = (-3, -1, 1, 3)


class EyeError(ValueError):
    pass


def _check(time, volts, symbols, ui):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    symbols = np.asarray(symbols)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 4:
        raise EyeError("time and voltage must be equal 1-D arrays")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(volts)):
        raise EyeError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise EyeError("time must rise strictly")
    if symbols.size < 8 or not np.all(np.isin(symbols, LEVELS)):
        raise EyeError("symbols must be PAM4 levels -3, -1, 1, 3")
    if not ui > 0:
        raise EyeError("unit interval must be positive")
    return time, volts, symbols.astype(int)


def _traces(time, volts, starts, ui, steps, low, high):
    # one row per symbol, one column per phase step from low to high (in steps of ui/steps)
    phases = np.arange(low, high) * ui / steps
    grid = starts[:, None] + phases[None, :]
    if grid.min() < time[0] or grid.max() > time[-1]:
        raise EyeError("the window runs past the waveform")
    return np.interp(grid, time, volts)


def _openings(traces, symbols):
    # vertical opening of the three eyes at each phase
    result = []
    for lower, upper in ((-3, -1), (-1, 1), (1, 3)):
        above = traces[symbols >= upper]
        below = traces[symbols <= lower]
        if above.size == 0 or below.size == 0:
            raise EyeError("the symbols do not reach both sides of every eye")
        result.append((above.min(axis=0), below.max(axis=0)))
    return result


def measure(time, volts, symbols, first_start, ui, lags, steps=64):
    """Smallest PAM4 eye of a waveform.

    symbols[k] is taken to occupy [first_start + (k + lag) * ui, + ui) for one lag
    of `lags`, searched with the sampling phase. Returns height (volts), width (UI),
    the lag and phase chosen, the height and width of each eye, and the mean of each
    level at the chosen phase.
    """
    time, volts, symbols = _check(time, volts, symbols, ui)
    best = None
    for lag in lags:
        starts = first_start + (np.arange(symbols.size) + lag) * ui
        try:
            _traces(time, volts, starts, ui, steps, -steps, 2 * steps + 1)
        except EyeError:
            continue
        traces = _traces(time, volts, starts, ui, steps, 0, steps)
        openings = _openings(traces, symbols)
        heights = np.array([above - below for above, below in openings])
        worst = heights.min(axis=0)
        phase = int(np.argmax(worst))
        if best is None or worst[phase] > best[0]:
            best = (worst[phase], lag, phase)
    if best is None:
        raise EyeError("no lag fits inside the waveform")

    _, lag, phase = best
    starts = first_start + (np.arange(symbols.size) + lag) * ui
    traces = _traces(time, volts, starts, ui, steps, phase - steps, phase + steps + 1)
    centre = steps
    levels = {level: float(traces[symbols == level, centre].mean()) for level in LEVELS}
    heights, widths = [], []
    for above, below in _openings(traces, symbols):
        heights.append(float(above[centre] - below[centre]))
        threshold = 0.5 * (above[centre] + below[centre])
        open_ = (above > threshold) & (below < threshold)
        if not open_[centre]:
            widths.append(0.0)
            continue
        left = centre
        while left > 0 and open_[left - 1]:
            left -= 1
        right = centre
        while right < open_.size - 1 and open_[right + 1]:
            right += 1
        widths.append((right - left) / steps)
    return {
        "height": min(heights),
        "width": min(widths),
        "heights": heights,
        "widths": widths,
        "lag": lag,
        "phase_ui": phase / steps,
        "levels": levels,
    }


def fold(time, volts, start, stop, centre, ui, points=129):
    """Traces of two unit intervals each between start and stop, centred on `centre` (mod ui).

    Returns the time axis from -ui to +ui and one row per trace.
    """
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or not np.all(np.isfinite(volts)):
        raise EyeError("time and voltage must be equal 1-D arrays of finite values")
    if start < time[0] or stop > time[-1] or not ui > 0:
        raise EyeError("the fold window runs past the waveform")
    first = start + ((centre - start) % ui)
    traces = []
    while first + ui <= stop:
        if first - ui >= start:
            traces.append(np.interp(np.linspace(first - ui, first + ui, points), time, volts))
        first += ui
    if not traces:
        raise EyeError("no unit interval to fold")
    return np.linspace(-ui, ui, points), np.array(traces)
