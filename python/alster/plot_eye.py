import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from alster import eye, lane, spice  # noqa: E402
from alster.pwl import UI  # noqa: E402

OUTPUT = lane.ROOT / "doc" / "plots" / "lane_eye_tt.png"


def plot(data, figures, run_name, output=OUTPUT):
    start = figures["eye_start_ns"] * 1e-9
    stop = figures["eye_stop_ns"] * 1e-9
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.2), dpi=80, sharey=True)
    for axis, bank, positive, negative in ((axes[0], "a", "v(sap)", "v(san)"), (axes[1], "b", "v(sbp)", "v(sbn)")):
        centre = figures[f"eye_centre_{bank}_ps"] * 1e-12
        phase, traces = eye.fold(data["time"], data[positive] - data[negative], start, stop, centre, UI)
        for trace in traces:
            axis.plot(1e12 * phase, 1e3 * trace, color="tab:blue", lw=0.4, alpha=0.35)
        axis.axvline(0, color="tab:red", lw=0.6)
        axis.set_title(f"bank {bank.upper()}: eye {figures[f'eye_height_{bank}_mv']:.1f} mV", fontsize=9)
        axis.set_xlabel("time from eye centre (ps)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("slicer input, differential (mV)")
    figure.suptitle(f"Transistor lane at the slicer inputs, {run_name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_eye")
    parser.add_argument("folder", type=Path, help="the lane's run folder (lane.txt and command.log)")
    parser.add_argument("--run", default="schematic, tt", help="run named in the title")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    options = parser.parse_args(argv)
    try:
        data = spice.read_columns(options.folder / "lane.txt")
        figures = spice.figures((options.folder / "command.log").read_text())
        for name in ("eye_start_ns", "eye_stop_ns", "eye_centre_a_ps", "eye_centre_b_ps"):
            if name not in figures:
                raise lane.LaneError(f"the lane's log has no {name}")
        plot(data, figures, options.run, options.output)
    except (OSError, lane.LaneError, spice.SpiceError, eye.EyeError) as error:
        print(f"plot_eye: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
