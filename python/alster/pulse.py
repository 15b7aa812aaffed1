import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from alster import pwl, spice

ROOT = Path(__file__).resolve().parents[2]
INCLUDES = ROOT / "benches" / "include"
LINK = INCLUDES / "link.spice"
FRONTEND = INCLUDES / "frontend.spice"

UI = pwl.UI
CODES = tuple(range(8))
STEP_MAX = 2e-12
GRID = 1e-12
# simulated time after the launch: the main cursor comes about 1.4 ns after it, and the
# written response runs on for about 50 UI
AFTER = 4.5e-9
# The run goes on a little past the written response. Ending a run exactly on its last
# breakpoint stopped it there with "timestep too small".
END_MARGIN = 3.7e-12
# nothing of the pulse reaches the slicer inputs within 1 ns of the launch
BASELINE = (0.0, 1.0e-9)
CURSORS = (-1, 1, 2, 3, 4)

# termination trim at each corner: the code rl finds nearest 100 ohm there
TRIM = {"tt": 5, "ss_hot": 11, "ss_cold": 9, "ff_cold": 2}

GATES = tuple(f"v(x{stage}.g{bit}{side})" for stage in ("ctle1", "ctle2") for bit in range(3) for side in ("", "b"))
PROBES = ("v(oap)", "v(oan)", "v(obp)", "v(obn)", "v(vbdac)", "v(xterm.ct)", "v(tapl)") + GATES


class PulseError(RuntimeError):
    pass


# INCLUDES

def expand(path):
    """An include's text with $ROOT made absolute, as signoff does for a deck."""
    path = Path(path)
    if not path.is_file():
        raise PulseError(f"{path} is missing")
    return path.read_text().replace("$ROOT", str(ROOT))


def launch_time(path=LINK):
    """The launch parameter of the link include, in seconds."""
    found = re.search(r"(?im)^\s*\.param\s+launch\s*=\s*([0-9.]+)(n|p)?\s*$", expand(path))
    if not found:
        raise PulseError(f"{path} sets no .param launch")
    return float(found.group(1)) * {"n": 1e-9, "p": 1e-12, None: 1.0}[found.group(2)]


# DECK

def bits(value, width):
    return [(int(value) >> position) & 1 for position in range(width)]


def code_sources(trim, code):
    lines = []
    for position, bit in enumerate(bits(trim, 4)):
        lines.append(f"vt{position} t{position} {'vdd' if bit else '0'} 0")
    lines.append("vcal cal 0 0")
    lines.append("vthv thv vdd 0")  # the threshold codes of frontend.spice
    for position, bit in enumerate(bits(code, 3)):
        lines.append(f"veq{position} eq{position} {'vdd' if bit else '0'} 0")
    return lines


def deck(corner, code, trim, launch, stop, step_max=STEP_MAX):
    vdd, vcc = corner["vdd"], corner["vcc"]
    source_p, source_n = pwl.sources([pwl.OUTER, 0], t0=launch)
    parts = [
        f"* pulse at {corner['name']}, CTLE code {code}, trim code {trim}",
        f".include {corner['header']}",
        ".include cells.spice",
        expand(LINK),
        expand(FRONTEND),
        "rpi vcc ibpi 2k",
        "* SUPPLIES AND BIAS",
        "* vdd, then vcc, then the reference, as in the lane",
        f"vdd vdd 0 pwl(0 0 0.5n {vdd})",
        f"vcc vcc 0 pwl(0 0 0.5n 0 1.5n {vcc})",
        "iref vcc iref pwl(0 0 1.5n 0 2n 100u)",
        "rref vcc iref 10meg",
        "",
        "* CODES",
        "* set from the start, since a code level shifter takes up to 8 ns to turn a switch on",
        *code_sources(trim, code),
        "",
        "* SLICER CLOCK",
        "* clkbuf held from 50 ohm a side with ckp low, so no clock kickback adds to the response",
        f"eckp ckip 0 vcc 0 {1 - 0.33 / vcc:.6f}",
        f"eckn ckin 0 vcc 0 {1 - 0.03 / vcc:.6f}",
        "rckp ckip pip 50",
        "rckn ckin pin 50",
        "",
        "* TRANSMITTER",
        "* one symbol at the outer level, 400 mV at a matched load",
        f"vtxp txp tapl {source_p}",
        f"vtxn txn tapl {source_n}",
        "vlinkp lkp rxp 0",
        "vlinkn lkn rxn 0",
        "",
        ".save " + " ".join(PROBES),
        ".options klu",
        f".tran 1p {stop + END_MARGIN:.6e} 0 {step_max:.3e} uic",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata pulse_c{code}_raw.txt {' '.join(PROBES)}",
        ".endc",
        ".end",
    ]
    return "\n".join(parts) + "\n"


# MEASUREMENTS

def resample(time, volts, start, stop, grid=GRID):
    """A waveform on a uniform grid from start to stop, with its time axis from start."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2:
        raise PulseError("a waveform needs equal time and voltage arrays")
    if np.any(np.diff(time) < 0) or not np.all(np.isfinite(volts)):
        raise PulseError("a waveform is garbled")
    if time[0] > start or time[-1] < stop - grid / 2:
        raise PulseError(f"the run covers {time[0]:.4g} to {time[-1]:.4g} s, not {start:.4g} to {stop:.4g} s")
    axis = np.arange(0.0, stop - start + grid / 2, grid)
    return axis, np.interp(start + axis, time, volts)


def remove_baseline(axis, response, baseline=BASELINE):
    keep = (axis >= baseline[0]) & (axis <= baseline[1])
    if np.count_nonzero(keep) < 2:
        raise PulseError("no samples in the baseline window")
    return response - float(np.mean(response[keep]))


def cursors(axis, response, ui=UI, offsets=CURSORS):
    """Main cursor at the peak of a baseline-free response, with its time on the axis, and
    the cursors at whole UI from it as fractions of it."""
    axis = np.asarray(axis, dtype=float)
    response = np.asarray(response, dtype=float)
    if axis.shape != response.shape or axis.size < 2 or not np.all(np.isfinite(response)):
        raise PulseError("a response is garbled")
    peak = int(np.argmax(response))
    main = float(response[peak])
    # the front end does not invert, so a trough deeper than the peak is a swapped pair
    if not main > 0 or -float(np.min(response)) > main:
        raise PulseError("the response's largest excursion is negative")
    at = float(axis[peak])
    if at + min(offsets) * ui < axis[0] or at + max(offsets) * ui > axis[-1]:
        raise PulseError("the response does not cover every cursor")
    found = {"main": main, "time": at}
    for offset in offsets:
        found[offset] = float(np.interp(at + offset * ui, axis, response)) / main
    return found


def choose(table):
    """The code with the smallest largest of |h-1|, |h1| and |h2|; the lower code on a tie."""
    if not table:
        raise PulseError("no code to choose from")
    return min(sorted(table), key=lambda code: max(abs(table[code][k]) for k in (-1, 1, 2)))


def write_response(path, axis, bank_a, bank_b):
    table = np.column_stack([axis, bank_a, bank_b])
    np.savetxt(path, table, fmt="%.6e", header="time_s bank_a_v bank_b_v", comments="")


def read_response(path):
    """A written response as arrays of time from the launch and both banks' volts."""
    data = spice.read_columns(path)
    names = ("time_s", "bank_a_v", "bank_b_v")
    if tuple(data) != names:
        raise PulseError(f"{path}: columns {tuple(data)}, expected {names}")
    if np.any(np.diff(data["time_s"]) <= 0) or data["time_s"][0] != 0:
        raise PulseError(f"{path}: the time axis does not rise from the launch")
    return data


def measure(raw, launch, stop, grid=GRID):
    """Resampled, baseline-free responses of both banks and the cursors of bank A."""
    time = raw["time"]
    banks = {}
    for bank, plus, minus in (("a", "v(oap)", "v(oan)"), ("b", "v(obp)", "v(obn)")):
        axis, response = resample(time, raw[plus] - raw[minus], launch, stop, grid)
        banks[bank] = remove_baseline(axis, response)
    return axis, banks, cursors(axis, banks["a"])


# RUNS

def corner():
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VCC", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise PulseError(f"not run by signoff: {', '.join(missing)} unset")
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vcc": float(os.environ["SIGNOFF_VCC"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
    }


def run_all(decks, folder, jobs):
    """Run decks (name: text) with at most `jobs` at once. Returns each finished deck's log and
    CPU seconds, and the failures; after a failure no further deck is started."""
    waiting = list(decks.items())
    running, done, failures = {}, {}, []
    while waiting or running:
        while waiting and len(running) < jobs and not failures:
            name, text = waiting.pop(0)
            started = spice.start(text, folder, name)
            running[started[0].pid] = started
        if not running:
            break
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        started = running.pop(pid)
        started[0].returncode = os.waitstatus_to_exitcode(status)
        try:
            done[started[3]] = (spice.finish(started), usage.ru_utime + usage.ru_stime)
        except spice.SpiceError as error:
            failures.append(str(error))
    return done, failures


def jobs_default(count):
    value = os.environ.get("PULSE_JOBS")
    if value is None:
        return count
    if not value.isdigit() or int(value) < 1:
        raise PulseError(f"PULSE_JOBS must be a positive whole number, not {value!r}")
    return int(value)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pulse")
    parser.add_argument("--codes", type=int, nargs="+", default=list(CODES), choices=CODES)
    parser.add_argument("--jobs", type=int, default=None, help="decks run at once (PULSE_JOBS, else one a code)")
    parser.add_argument("--launch", type=float, default=None, help="transmitter launch, s (link include's launch)")
    parser.add_argument("--after", type=float, default=AFTER, help="simulated time after the launch, s")
    parser.add_argument("--step-max", type=float, default=STEP_MAX, help="largest time step, s")
    options = parser.parse_args(argv)
    try:
        values = corner()
        if values["name"] not in TRIM:
            raise PulseError(f"no trim code for corner {values['name']}")
        trim = TRIM[values["name"]]
        jobs = options.jobs or jobs_default(len(options.codes))
        launch = options.launch if options.launch is not None else launch_time()
        stop = launch + options.after
        folder = values["dir"]
        spice.spiceinit(folder)
        (folder / "cells.spice").write_text(spice.unique_subcircuits(values["netlist"].read_text()))
        decks = {f"pulse_c{code}": deck(values, code, trim, launch, stop, options.step_max) for code in options.codes}
        done, failures = run_all(decks, folder, jobs)
        table, figures, notes = {}, {}, []
        for code in options.codes:
            name = f"pulse_c{code}"
            if name not in done:
                continue
            raw = spice.read_columns(folder / f"{name}_raw.txt")
            axis, banks, found = measure(raw, launch, stop)
            write_response(folder / f"{name}.txt", axis, banks["a"], banks["b"])
            table[code] = found
            figures[f"{name}_main_mv"] = 1e3 * found["main"]
            figures[f"{name}_main_ps"] = 1e12 * found["time"]
            figures[f"{name}_hm1"] = found[-1]
            for offset in CURSORS[1:]:
                figures[f"{name}_h{offset}"] = found[offset]
            figures[f"{name}_sim_ns"] = 1e9 * stop
            figures[f"{name}_cpu_s"] = done[name][1]
            settled = float(raw["v(vbdac)"][-1])
            at_main = float(np.interp(launch + found["time"], raw["time"], raw["v(vbdac)"]))
            tap = float(np.interp(launch, raw["time"], raw["v(xterm.ct)"]))
            source = float(np.interp(launch, raw["time"], raw["v(tapl)"]))
            gates = max(abs(float(raw[gate][-1]) - float(np.interp(launch, raw["time"], raw[gate]))) for gate in GATES)
            notes.append(
                f"code {code}: vbdac {at_main:.4f} V at the main cursor, {settled:.4f} V at the end; "
                f"centre tap {tap:.4f} V and transmitter common mode {source:.4f} V at the launch; "
                f"CTLE code gates within {1e3 * gates:.1f} mV of their end values at the launch"
            )
    except (PulseError, spice.SpiceError) as error:
        print(f"pulse: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if table and not failures:
        print(f"ctle_code = {choose(table)}")
    print(f"trim code {trim}, launch {launch * 1e9:.3f} ns, responses from the launch in pulse_cN.txt")
    for note in notes:
        print(note)
    for failure in failures:
        print(f"pulse: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
