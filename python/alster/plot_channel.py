import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from alster import channel  # noqa: E402
from alster.pwl import UI  # noqa: E402

OUTPUT = channel.ROOT / "doc" / "plots" / "channel.png"


def ngspice_version():
    done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    for word in done.stdout.split():
        if word.startswith("ngspice-"):
            return word
    return "ngspice"


def plot(result, run_name, output=OUTPUT):
    figure, (loss, pulse) = plt.subplots(1, 2, figsize=(8, 4), dpi=100)

    # SDD21
    gigahertz = result.frequency / 1e9
    loss.plot(gigahertz, 20 * np.log10(np.abs(result.sdd21_alone)), color="tab:blue", lw=1,
              label="channel alone")
    loss.plot(gigahertz, 20 * np.log10(np.abs(result.sdd21)), "--", color="tab:gray", lw=0.8,
              label="with 200 fF dies")
    loss.plot([8], [-result.loss_8g_db], "o", color="tab:red", ms=4)
    loss.annotate(f"{result.loss_8g_db:.2f} dB at 8 GHz", (8, -result.loss_8g_db),
                  xytext=(12, -4), fontsize=8)
    loss.legend(fontsize=7, loc="lower left")
    loss.set_xlim(0, 40)
    loss.set_ylim(-40, 0)
    loss.set_xlabel("frequency (GHz)")
    loss.set_ylabel("SDD21 (dB)")
    loss.grid(alpha=0.3)

    # PULSE RESPONSE
    nanoseconds = result.time * 1e9
    shown = (result.time > result.main_time - 0.3e-9) & (result.time < result.main_time + 0.9e-9)
    pulse.plot(nanoseconds[shown], 1e3 * result.pulse[shown], color="tab:blue", lw=1.2,
               label="transient")
    pulse.plot(nanoseconds[shown], 1e3 * result.pulse_fft[shown], "--", color="tab:orange",
               lw=1, label="FFT of SDD21")
    marks = result.main_time + UI * np.arange(-1, 3)
    pulse.plot(marks * 1e9, 1e3 * np.interp(marks, result.time, result.pulse), "o",
               color="tab:red", ms=3, label="cursors, 1 UI apart")
    pulse.set_xlabel("time (ns)")
    pulse.set_ylabel("differential at load (mV)")
    pulse.grid(alpha=0.3)
    pulse.legend(fontsize=7, loc="upper right")
    pulse.set_title(f"difference {result.max_difference_pct:.2f} % of peak", fontsize=8)

    figure.suptitle(f"Channel model, {run_name}", fontsize=9)
    figure.tight_layout()
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=100)
    plt.close(figure)
    return output


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    output = Path(argv[0]) if argv else OUTPUT
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    run_name = f"benches/channel.sp with {ngspice_version()}, alster.plot_channel {stamp}"
    result = channel.check()
    print(plot(result, run_name, output))


if __name__ == "__main__":
    main()
