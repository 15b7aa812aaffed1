import argparse
import math
import sys
from pathlib import Path

COLUMNS = ("word", "pi", "error_level_a_mv", "threshold_a3_mv", "cal")


class TraceError(Exception):
    pass


def read_trace(path):
    """Columns of the logic harness's per-word trace, as lists; fails on anything it cannot read."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TraceError(f"{path}: {error.strerror}") from error
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise TraceError(f"{path}: the first line must be the columns {' '.join(COLUMNS)}")
    data = {name: [] for name in COLUMNS}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise TraceError(f"{path}, line {number}: {len(fields)} values, not {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise TraceError(f"{path}, line {number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise TraceError(f"{path}, line {number}: a value that is not finite")
        if data["word"] and values[0] <= data["word"][-1]:
            raise TraceError(f"{path}, line {number}: the word count does not rise")
        if not 0 <= values[1] <= 63:
            raise TraceError(f"{path}, line {number}: interpolator code {values[1]:g} outside 0 to 63")
        for name, value in zip(COLUMNS, values):
            data[name].append(value)
    if len(data["word"]) < 2:
        raise TraceError(f"{path}: fewer than two words")
    return data


def plot(data, run_name, output):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    words = data["word"]
    figure, axes = plt.subplots(3, 1, figsize=(7, 5.4), dpi=80, sharex=True)
    axes[0].plot(words, data["pi"], color="tab:blue", lw=0.6)
    axes[0].set_ylabel("interpolator code")
    axes[0].set_ylim(-2, 65)
    axes[1].plot(words, data["error_level_a_mv"], color="tab:red", lw=0.6)
    axes[1].set_ylabel("ae threshold (mV)")
    axes[2].plot(words, data["threshold_a3_mv"], color="tab:green", lw=0.6)
    axes[2].set_ylabel("a3 threshold (mV)")
    axes[2].set_xlabel("word (4 ns)")
    for axis in axes:
        axis.grid(alpha=0.3)
        start = None
        for word, cal in zip(words, data["cal"]):
            if cal and start is None:
                start = word
            if not cal and start is not None:
                axis.axvspan(start, word, color="0.85", lw=0)
                start = None
    figure.suptitle(f"Bring-up of rx_logic on the model, {run_name} (grey: offset calibration)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_training")
    parser.add_argument("trace", type=Path, help="the harness's trace (cases --only bring_up --trace FILE)")
    parser.add_argument("output", type=Path)
    parser.add_argument("--run", required=True, help="the run named in the title")
    options = parser.parse_args(argv)
    try:
        plot(read_trace(options.trace), options.run, options.output)
    except TraceError as error:
        print(f"plot_training: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
