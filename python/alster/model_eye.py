import subprocess
import tempfile
from pathlib import Path

import numpy as np

from alster import eye, pwl

ROOT = Path(__file__).resolve().parents[2]
BINARY = ROOT / "build" / "model" / "model"
UI = pwl.UI
# the lane's own search of the symbol lag
LAGS = range(0, 128)


class ModelEyeError(RuntimeError):
    pass


def waveform(params, ctle, symbols, binary=BINARY):
    """Slicer inputs of both banks from the model for a list of PAM4 levels, the first launched
    at 0. Returns time (s), bank A and bank B (V) on a 1 ps grid."""
    binary = Path(binary)
    if not binary.is_file():
        raise ModelEyeError(f"{binary} is missing; run make model")
    symbols = [int(level) for level in symbols]
    if not symbols or any(level not in eye.LEVELS for level in symbols):
        raise ModelEyeError("symbols must be PAM4 levels -3, -1, 1, 3")
    with tempfile.TemporaryDirectory() as folder:
        listed = Path(folder) / "symbols.txt"
        listed.write_text(" ".join(str(level) for level in symbols) + "\n")
        written = Path(folder) / "waveform.txt"
        run = subprocess.run(
            [str(binary), "waveform", "--params", str(params), "--ctle", str(int(ctle)),
             "--symbols", str(listed), "--out", str(written)],
            capture_output=True, text=True)
        if run.returncode != 0:
            raise ModelEyeError(run.stderr.strip() or f"the model exited with {run.returncode}")
        try:
            data = np.loadtxt(written, skiprows=1, ndmin=2)
        except ValueError as error:
            raise ModelEyeError(f"the model's waveform is garbled: {error}") from error
    if data.shape[1] != 3 or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise ModelEyeError("the model's waveform is garbled")
    return data[:, 0], data[:, 1], data[:, 2]


def measure(params, ctle, symbols, first, last, binary=BINARY):
    """The model's eye at the slicer inputs on symbols[first:last], measured as the lane
    measures its own (eye.measure over the same lags)."""
    symbols = list(symbols)
    if not 0 <= first < last <= len(symbols):
        raise ModelEyeError(f"symbols {first} to {last} are not within the {len(symbols)} given")
    time, bank_a, bank_b = waveform(params, ctle, symbols, binary)
    chosen = np.asarray(symbols[first:last])
    figures = {}
    for bank, volts in (("a", bank_a), ("b", bank_b)):
        found = eye.measure(time, volts, chosen, first * UI, UI, LAGS)
        figures[f"eye_height_{bank}_mv"] = 1e3 * found["height"]
        figures[f"eye_width_{bank}_ui"] = found["width"]
    figures["eye_height_mv"] = min(figures["eye_height_a_mv"], figures["eye_height_b_mv"])
    figures["eye_width_ui"] = min(figures["eye_width_a_ui"], figures["eye_width_b_ui"])
    return figures
