import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from alster import pulse, pwl, spice

ROOT = Path(__file__).resolve().parents[2]
SAMPLING = ROOT / "benches" / "include" / "sampling.spice"

UI = pwl.UI
PERIOD = 2 * UI
SLICERS = ("a1", "a2", "a3", "ae", "b1", "b2", "b3", "be")

# CTLE codes written at every corner. The residual ISI picks 5 at tt and ff_cold and 4 at
# both ss corners (pulse bench), and the model trains on the statistical eye, which may pick a
# neighbour; codes 0 to 2 leave h1 above 0.11 and code 7 below -0.19 everywhere.
CTLE_CODES = (3, 4, 5, 6)
PI_CODES = (0, 16, 32, 48)

# PULSE DECKS
# The decks are the pulse bench's: power-up from zero supplies, the launch at the link
# include's 12 ns. A Newton operating point of this circuit converges or fails by chance
# from code to code and corner to corner (doc/characterisation.rst).
PULSE_AFTER = pulse.AFTER
STEP_MAX = 2e-12

# SAMPLING DECKS
# Power-up from zero as in the sampling bench. With the first trial at 8 ns the instant read
# 3 ps early at tt with the clock crossing in place, most likely because vbcas, the gate of the
# slicer's DAC cascodes, was still rising. The step is 5 ps, which moved the instant by 0.1 ps.
SAMPLING_CLOCKS = 6e-9
SAMPLING_FIRST = 12e-9
SAMPLING_STEP_MAX = 5e-12
CLOCK_EDGE = 20e-12
CLOCK_SWING = 0.5
STEP = 0.02                                     # V, each side of the differential step
STEP_RAMP = 25e-12
# Bisection window of the step's arrival at the source against the slicer's clock crossing.
# The instant lies 17 to 24 ps before the crossing at the source (sampling bench), and each
# step direction up to 6 ps either side of that.
WINDOW = (-56e-12, 8e-12)
TRIALS = 7
# a trial's clock crossing must come two periods after the last within this
CROSSING_SLIP = 5e-12

# SLICER DECK
THRESHOLD_END = 127
TRIM_END = 63
SWEEP = 0.3                                     # V, differential input swept either way
# slicer input common mode as CTLE2 sets it, 1.236 vcc - 0.938 V (vcc - 0.348 V at 2.5 V)
CM_GAIN = (1.236, -0.938)


class CharacteriseError(RuntimeError):
    pass


# CORNER

def corner():
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VCC", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CharacteriseError(f"not run by signoff: {', '.join(missing)} unset")
    try:
        vdd, vcc = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCC"])
    except ValueError:
        raise CharacteriseError("SIGNOFF_VDD and SIGNOFF_VCC must be numbers") from None
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "vdd": vdd,
        "vcc": vcc,
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
    }


def jobs_default(count):
    value = os.environ.get("CHARACTERISE_JOBS")
    if value is None:
        return count
    if not value.isdigit() or int(value) < 1:
        raise CharacteriseError(f"CHARACTERISE_JOBS must be a positive whole number, not {value!r}")
    return int(value)


# CODES

def pi_pins(code):
    """Levels (0 or 1) of w0..w15, qi and qq for an interpolator code."""
    if not 0 <= code <= 63:
        raise CharacteriseError(f"interpolator code {code} outside 0 to 63")
    quadrant, step = divmod(code, 16)
    units = step if quadrant in (0, 2) else 16 - step
    pins = {f"w{unit}": int(unit < units) for unit in range(16)}
    pins["qi"] = int(quadrant in (1, 2))
    pins["qq"] = int(quadrant in (2, 3))
    return pins


def phase_delay(phase, start, period=PERIOD, edge=CLOCK_EDGE):
    """Pulse delay of the first edge after `start` that puts a phase's rising mid-level
    crossing at phase / 360 * period plus whole periods."""
    delay = (phase / 360 * period - edge / 2) % period
    return delay + period * math.ceil((start - delay) / period - 1e-9)


# DECKS

def pulse_deck(values, code, trim, after=PULSE_AFTER, step_max=STEP_MAX):
    """The pulse bench's deck of one CTLE code: power-up from zero supplies and the launch at
    the link include's time."""
    launch = pulse.launch_time()
    return pulse.deck(values, code, trim, launch, launch + after, step_max)


def clock_sources(start, period=PERIOD, edge=CLOCK_EDGE, swing=CLOCK_SWING):
    """Four phases at the lane's level, each held at the centre tap of a qbuf replica until
    its first edge after `start`."""
    lines = [
        "* The phases follow the centre tap of a replica of qbuf with its own bias, as the lane's",
        "* sources follow a separate power-up of bias and qbuf, so the coupling caps carry no",
        "* charge. Following the measured qbuf's own tap instead closes a loop that lets the tap",
        "* drift (doc/characterisation.rst).",
        "irefr vcc irefr pwl(0 0 1.5n 0 2n 100u)",
        "rrefr vcc irefr 10meg",
        "xbr irefr vbnr ibdacr ibpir vcc 0 bias",
        "rdacr vcc ibdacr 2k",
        "rpir vcc ibpir 2k",
        "xqr ckr0 ckr90 ckr180 ckr270 ipr inr qpr qnr vbnr vcc 0 qbuf",
        "etap tapl 0 xqr.vt 0 1",
    ]
    for phase in (0, 90, 180, 270):
        delay = phase_delay(phase, start, period, edge)
        name = f"ck{phase}"
        lines += [
            f"v{name}h {name}_h tapl pwl(0 {swing / 2} {delay:.6e} {swing / 2} {delay + edge:.6e} 0)",
            f"v{name} {name}_src {name}_h pulse({-swing / 2} {swing / 2} {delay:.6e} {edge:.3e} {edge:.3e} "
            f"{period / 2 - edge:.4e} {period:.4e})",
            f"r{name} {name}_src {name}_ac 50",
            f"c{name} {name}_ac {name} 9.6p",
        ]
    return lines


def sampling_control(first, window=WINDOW, trials=TRIALS, step_max=STEP_MAX):
    """Control section: two bisections of the step's arrival, rising and then falling, each
    trial printed for the measurement."""
    end = first + 3 * PERIOD + 2 * trials * 2 * PERIOD + 4 * PERIOD
    lo, hi = window
    return f"""
.control
set num_threads=1
option noinit
save v(ckp) v(ckn) v(sp) v(sn) v(inp) v(inn) v(xq.vt) v(vbdac)
setplot const
let tcnext = 0
let tcross = 0
let qread = 0
let lagps = 0
let since = 0
let phase = 0
let tdel = 0

* START-UP
* The crossing is looked for from one and a half periods before the pause, so it lies wholly
* within the run whatever the code's phase.
stop when time > {first:.6e}
tran 1p {end:.6e} 0 {step_max:.3e} uic
set tplot = $curplot
meas tran tc0 when v(ckp)=v(ckn) rise=1 from={first - 1.5 * PERIOD:.6e}
let ckd = v(ckp) - v(ckn)
meas tran ckswing pp ckd from={first - PERIOD:.6e} to={first:.6e}
meas tran tapv find v(xq.vt) at={first:.6e}
meas tran vbdacv find v(vbdac) at={first:.6e}
let swingv = ckswing/2
echo "clock_swing_v = $&swingv"
echo "tap_v = $&tapv"
echo "vbdac_v = $&vbdacv"
let const.tc0 = tc0
let const.tcnext = tc0 + {3 * PERIOD:.6e}
setplot const

* BISECTIONS
* A trial holds the old level for a period, steps at its arrival and returns 75 ps after the
* clock crossing. The decision is read 100 ps after the crossing, while the slave holds it.
let run = 0
while run < 2
  let sgn = 1 - 2*run
  let vold = -{STEP}*sgn
  let vnew = {STEP}*sgn
  let lo = {lo:.6e}
  let hi = {hi:.6e}
  let n = 0
  while n < {trials}
    let tcross = tcnext
    let mid = (lo + hi)/2
    let tdel = tcross + mid - {STEP_RAMP / 2:.6e}
    let width = {2 * STEP_RAMP:.6e} - mid
    alter @vstep[pulse] = [ $&vold $&vnew $&tdel {STEP_RAMP:.3e} {STEP_RAMP:.3e} $&width 1 ]
    let tpause = tcross + 110p
    set tps = "$&tpause"
    delete all
    stop when time > $tps
    resume
    setplot $tplot
    let t1 = tcross - 40p
    let t2 = tcross + 40p
    meas tran tck when v(ckp)=v(ckn) rise=1 from=$&t1 to=$&t2
    let tq = tck + 100p
    meas tran qsp find v(sp) at=$&tq
    meas tran qsn find v(sn) at=$&tq
    let t1 = tdel - 10p
    let t2 = tdel + 60p
    meas tran tpn when v(inp)=v(inn) cross=1 from=$&t1 to=$&t2
    let const.qread = qsp - qsn
    let const.lagps = 1e12*(tpn - tdel) - {1e12 * STEP_RAMP / 2:g}
    let const.since = 1e12*(tck - tc0)
    let const.phase = 1e12*tck - {1e12 * PERIOD:g}*floor(1e12*tck/{1e12 * PERIOD:g})
    let const.tcnext = tck + {2 * PERIOD:.6e}
    setplot const
    let midps = 1e12*mid
    echo "trial $&run $&n $&midps $&since $&phase $&qread $&lagps"
    if qread*sgn > 0
      let lo = mid
    else
      let hi = mid
    end
    let n = n + 1
  end

* The falling steps start one period later, so the jump to their old level at this pause
* has passed a decision before their first trial.
  let tcnext = tcnext + {PERIOD:.6e}
  let run = run + 1
end
rusage time
.endc
.end
"""


def sampling_deck(values, code, first=SAMPLING_FIRST, clocks=SAMPLING_CLOCKS, step_max=SAMPLING_STEP_MAX):
    vdd, vcc = values["vdd"], values["vcc"]
    pins = pi_pins(code)
    parts = [
        f"* characterisation sampling instant at {values['name']}, interpolator code {code}",
        f".include {values['header']}",
        ".include cells.spice",
        "* SUPPLIES",
        "* vdd, then vcc, then the reference, as in the lane and the sampling bench",
        f"vvdd vdd 0 pwl(0 0 0.5n {vdd})",
        f"vvcc vcc 0 pwl(0 0 0.5n 0 1.5n {vcc})",
        "iref vcc iref pwl(0 0 1.5n 0 2n 100u)",
        "rref vcc iref 10meg",
        "",
        "* CLOCK PHASES",
        "* the sampling bench's sources, following qbuf's centre tap; ck0 crosses rising at 0 mod 125 ps",
        *clock_sources(clocks),
        "",
        "* CODE PINS",
        *(f"v{pin} {pin} 0 {vdd if level else 0}" for pin, level in pins.items()),
        "",
        "* BANK A STEP",
        f"vstep d 0 pulse({-STEP} {STEP} 1 {STEP_RAMP:.3e} {STEP_RAMP:.3e} 1 2)",
        "",
        pulse.expand(SAMPLING),
        ".options klu",
        sampling_control(first, step_max=step_max),
    ]
    return "\n".join(parts)


# Settings of the slicer deck in sweep order, as levels of the threshold magnitude bits, the
# threshold sign, the trim magnitude bits and the trim sign. Every setting has all its
# magnitude bits on or off, so one source drives each group.
SETTINGS = {
    "zero": (0, 0, 0, 0),
    "threshold_high": (1, 1, 0, 0),
    "threshold_low": (1, 0, 0, 0),
    "trim_high": (0, 0, 1, 1),
    "trim_low": (0, 0, 1, 0),
}
GROUPS = ("thm", "ths", "ofm", "ofs")
# Each setting takes one unit of the sweep variable: the input returns to -SWEEP, the codes
# move to the setting, and the input rises to +SWEEP, where the threshold is read.
RETURN, MOVE = 0.05, 0.1
SWEEP_POINTS = 1500                             # a unit


def sweep_plan(settings=SETTINGS):
    """Breakpoints (s, value) of the input and of each code group against the sweep variable s."""
    input_points = [(0.0, -SWEEP)]
    groups = {group: [(0.0, 0.0)] for group in GROUPS}
    previous = (0, 0, 0, 0)
    for k, levels in enumerate(settings.values()):
        input_points += [(k + RETURN, -SWEEP), (k + MOVE, -SWEEP), (k + 1.0, SWEEP)]
        for group, old, new in zip(GROUPS, previous, levels):
            groups[group] += [(k + RETURN, float(old)), (k + MOVE, float(new)), (k + 1.0, float(new))]
        previous = levels
    return input_points, groups


def pwl_expression(points, scale=1.0):
    pairs = ", ".join(f"{s:g}, {value * scale:g}" for s, value in points)
    return f"pwl(v(s), {pairs})"


def slicer_deck(values):
    vdd, vcc = values["vdd"], values["vcc"]
    input_points, groups = sweep_plan()
    lines = [
        f"* characterisation slicer thresholds at {values['name']}",
        f".include {values['header']}",
        ".include cells.spice",
        "* SUPPLIES AND BIAS",
        f"vvdd vdd 0 {vdd}",
        f"vvcc vcc 0 {vcc}",
        "iref vcc iref 100u",
        "xb iref vbn ibdac ibpi vcc 0 bias",
        "xdb ibdac vbdac vbcas vcc 0 dacbias",
        "rpi vcc ibpi 2k",
        "",
        "* SLICER CLOCK",
        "* clkbuf held with ckp low, so the master latch tracks and its outputs follow the preamplifier",
        f"eckp ckip 0 vcc 0 {1 - 0.33 / vcc:.6f}",
        f"eckn ckin 0 vcc 0 {1 - 0.03 / vcc:.6f}",
        "rckp ckip pip 50",
        "rckn ckin pin 50",
        "xk pip pin ckp ckn cdp cdn vbn vcc 0 clkbuf",
        "",
        "* SWEEP",
        "* One DC sweep of s carries the input and the codes through every setting. Each dc",
        "* command starts from a fresh operating point, and at ss_hot the fourth of five failed.",
        "vs s 0 0",
        f"bvd d 0 v = {pwl_expression(input_points)}",
        *(f"b{group} {group} 0 v = {pwl_expression(points, vdd)}" for group, points in groups.items()),
        "",
        "* INPUT",
        "* behind the CTLE2 output loads at the CTLE2 output common mode",
        f"ecm cm 0 vcc 0 {{{CM_GAIN[0]} + {CM_GAIN[1]}/vcc}}",
        "esp srcp cm d 0 0.5",
        "esn srcn cm d 0 -0.5",
        "rsp srcp inp 140",
        "rsn srcn inn 140",
        "",
        "* SLICER",
        "xs inp inn ckp ckn qp qn thm thm thm thm thm thm thm ths ofm ofm ofm ofm ofm ofm ofs vbn vbdac vbcas vcc 0 slicer",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vs 0 {len(SETTINGS)} {1 / SWEEP_POINTS:.6g}",
        "wrdata slicer_sweep.txt v(s) v(inp) v(inn) v(xs.pap) v(xs.pan)",
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# MEASUREMENTS

TRIAL = re.compile(r"(?m)^trial\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def trials_from(log):
    """Trials printed by a sampling deck, as (run, n, arrival, elapsed, phase, decision, lag)
    with times in seconds: the step's arrival at the source against the clock crossing, the
    crossing's time since the one before the first trial and its phase in the clock period,
    the slave's output and the lag of the step from the source to the pins."""
    rows = []
    for match in TRIAL.finditer(log):
        try:
            row = [float(value) for value in match.groups()]
        except ValueError:
            raise CharacteriseError(f"unreadable trial line: {match.group(0).strip()}") from None
        if not all(math.isfinite(value) for value in row):
            raise CharacteriseError(f"trial line with a value that is not finite: {match.group(0).strip()}")
        run, index, arrival, elapsed, phase, decision, lag = row
        rows.append((int(run), int(index), 1e-12 * arrival, 1e-12 * elapsed, 1e-12 * phase, decision, 1e-12 * lag))
    return rows


def wrap(value, period=PERIOD):
    """A time difference folded into [-period/2, period/2)."""
    return (value + period / 2) % period - period / 2


def bisect(trials, sign, window=WINDOW, count=TRIALS):
    """Replay one bisection and return the instant (modulo the clock period) at which the
    step at the pins flips the decision: the last clock crossing plus the bracket's middle
    plus the mean lag from the source to the pins."""
    if len(trials) != count:
        raise CharacteriseError(f"a bisection has {len(trials)} trials, not {count}")
    lo, hi = window
    seen = set()
    for number, (index, arrival, elapsed, phase, decision, lag) in enumerate(trials):
        if index != number or abs(arrival - (lo + hi) / 2) > 1e-15:
            raise CharacteriseError(f"trial {number} does not follow the bisection")
        if number and abs(elapsed - trials[number - 1][2] - 2 * PERIOD) > CROSSING_SLIP:
            raise CharacteriseError(f"trial {number}: the clock crossing is not two periods after the last")
        if not -10e-12 - STEP_RAMP / 2 <= lag <= 60e-12 - STEP_RAMP / 2:
            raise CharacteriseError(f"trial {number}: the step's crossing at the pins lies outside its window")
        if decision * sign > 0:
            lo = arrival
            seen.add("new")
        else:
            hi = arrival
            seen.add("old")
    if seen != {"new", "old"}:
        raise CharacteriseError("a bisection never saw both decisions")
    lag = float(np.mean([trial[5] for trial in trials]))
    return (trials[-1][3] + (lo + hi) / 2 + lag) % PERIOD


def instant(rows, window=WINDOW, count=TRIALS):
    """The sampling instant (the mean of the rising and falling steps' instants, modulo one
    clock period from the ck0 crossing), each direction's instant, their difference and the
    clock crossing's drift over the trials."""
    runs = {}
    for row in rows:
        if row[0] not in (0, 1):
            raise CharacteriseError(f"trial of unknown run {row[0]}")
        runs.setdefault(row[0], []).append(row[1:])
    if set(runs) != {0, 1}:
        raise CharacteriseError("the rising or the falling bisection is missing")
    rising = bisect(runs[0], 1, window, count)
    falling = bisect(runs[1], -1, window, count)
    spread = wrap(falling - rising)
    mean = (rising + spread / 2) % PERIOD
    crossings = [wrap(row[4] - rows[0][4]) for row in rows]
    return {
        "instant": mean,
        "rising": rising,
        "falling": falling,
        "spread": spread,
        "drift": max(crossings) - min(crossings),
        "lead": wrap(rows[-1][4] - mean),
    }


def threshold(data):
    """Differential input at the pins where the preamplifier's outputs balance, from a DC
    sweep of a rising input."""
    for name in ("v(inp)", "v(inn)", "v(xs.pap)", "v(xs.pan)"):
        if name not in data:
            raise CharacteriseError(f"a slicer sweep lacks {name}")
    vin = data["v(inp)"] - data["v(inn)"]
    vout = data["v(xs.pap)"] - data["v(xs.pan)"]
    if vin.size < 3 or np.any(np.diff(vin) <= 0):
        raise CharacteriseError("a slicer sweep's input does not rise")
    crossings = np.nonzero((vout[:-1] <= 0) & (vout[1:] > 0))[0]
    if len(crossings) != 1 or np.any(vout[crossings[0] + 1:] <= 0) or np.any(vout[:crossings[0]] > 0):
        raise CharacteriseError(f"the preamplifier output crosses zero {len(crossings)} times, not once")
    k = crossings[0]
    return float(vin[k] - vout[k] * (vin[k + 1] - vin[k]) / (vout[k + 1] - vout[k]))


def segment_thresholds(data, settings=SETTINGS):
    """The threshold of every setting, each from its rising part of the sweep."""
    if "v(s)" not in data:
        raise CharacteriseError("the slicer sweep lacks v(s)")
    s = data["v(s)"]
    found = {}
    for k, name in enumerate(settings):
        keep = (s > k + MOVE + 1e-9) & (s <= k + 1.0 + 1e-9)
        if np.count_nonzero(keep) < 3:
            raise CharacteriseError(f"the slicer sweep does not reach the {name} setting")
        found[name] = threshold({key: values[keep] for key, values in data.items()})
    return found


def slicer_figures(thresholds):
    """Offset and steps from the thresholds of the five settings. The offset is the slicer's
    own, so its threshold at codes 0 is minus the offset."""
    missing = [name for name in SETTINGS if name not in thresholds]
    if missing:
        raise CharacteriseError(f"no threshold for {', '.join(missing)}")
    step = (thresholds["threshold_high"] - thresholds["threshold_low"]) / (2 * THRESHOLD_END)
    trim = (thresholds["trim_high"] - thresholds["trim_low"]) / (2 * TRIM_END)
    if not step > 0 or not trim > 0:
        raise CharacteriseError(f"a DAC step is not positive (threshold {step:.4g} V, trim {trim:.4g} V)")
    return {"offset": -thresholds["zero"], "threshold_step": step, "trim_step": trim}


# PARAMETER FILES

def write_table(path, columns, rows):
    lines = [" ".join(columns)]
    for row in rows:
        if len(row) != len(columns):
            raise CharacteriseError(f"{path}: a row of {len(row)} values for {len(columns)} columns")
        lines.append(" ".join(value if isinstance(value, str) else f"{value:.6e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path, columns):
    """Rows of a parameter file as lists of strings, after its column names."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or tuple(lines[0].split()) != tuple(columns):
        raise CharacteriseError(f"{path}: columns are not {' '.join(columns)}")
    rows = [line.split() for line in lines[1:]]
    for number, row in enumerate(rows, start=2):
        if len(row) != len(columns):
            raise CharacteriseError(f"{path}: line {number} has {len(row)} values for {len(columns)} columns")
    if not rows:
        raise CharacteriseError(f"{path} has no rows")
    return rows


def number(path, text):
    try:
        value = float(text)
    except ValueError:
        raise CharacteriseError(f"{path}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise CharacteriseError(f"{path}: {text!r} is not finite")
    return value


def write_sampling(path, instants):
    missing = [code for code in PI_CODES if code not in instants]
    if missing:
        raise CharacteriseError(f"no sampling instant for codes {missing}")
    for code, value in instants.items():
        if not 0 <= value < PERIOD:
            raise CharacteriseError(f"sampling instant {value:.4g} s of code {code} lies outside one period")
    write_table(path, ("code", "instant_s"), [(str(code), instants[code]) for code in sorted(instants)])


def read_sampling(path):
    found = {}
    for code, value in read_table(path, ("code", "instant_s")):
        if not code.isdigit() or int(code) > 63:
            raise CharacteriseError(f"{path}: {code!r} is not an interpolator code")
        found[int(code)] = number(path, value)
    if any(code not in found for code in PI_CODES):
        raise CharacteriseError(f"{path}: codes {PI_CODES} are not all there")
    return found


def write_slicers(path, figures):
    rows = [(name, figures["offset"], figures["threshold_step"], figures["trim_step"]) for name in SLICERS]
    write_table(path, ("slicer", "offset_v", "threshold_step_v", "trim_step_v"), rows)


def read_slicers(path):
    found = {}
    for name, *values in read_table(path, ("slicer", "offset_v", "threshold_step_v", "trim_step_v")):
        if name not in SLICERS or name in found:
            raise CharacteriseError(f"{path}: slicer {name} unknown or given twice")
        found[name] = [number(path, value) for value in values]
        if not found[name][1] > 0 or not found[name][2] > 0:
            raise CharacteriseError(f"{path}: slicer {name} has a step that is not positive")
    if set(found) != set(SLICERS):
        raise CharacteriseError(f"{path}: slicers {sorted(set(SLICERS) - set(found))} missing")
    return found


def write_corner(path, items):
    write_table(path, ("name", "value"), [(name, str(value)) for name, value in items.items()])


def read_corner(path):
    found = dict((name, value) for name, value in read_table(path, ("name", "value")))
    for name in ("corner", "trim"):
        if name not in found:
            raise CharacteriseError(f"{path}: no row {name}")
    if not found["trim"].isdigit() or int(found["trim"]) > 15:
        raise CharacteriseError(f"{path}: trim {found['trim']!r} is not a code from 0 to 15")
    return found


def read_pulse(path):
    try:
        data = pulse.read_response(path)
    except (pulse.PulseError, spice.SpiceError) as error:
        raise CharacteriseError(str(error)) from None
    return data


# RUNS

def measure_pulse(folder, code, launch=None, after=PULSE_AFTER):
    launch = pulse.launch_time() if launch is None else launch
    raw = spice.read_columns(Path(folder) / f"pulse_c{code}_raw.txt")
    try:
        return pulse.measure(raw, launch, launch + after)
    except pulse.PulseError as error:
        raise CharacteriseError(f"pulse_c{code}: {error}") from None


def measure_slicer(folder):
    return segment_thresholds(spice.read_columns(Path(folder) / "slicer_sweep.txt"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="characterise")
    parser.add_argument("--out", type=Path, required=True, help="folder for the parameter files")
    parser.add_argument("--codes", type=int, nargs="+", default=list(CTLE_CODES), choices=pulse.CODES)
    parser.add_argument("--jobs", type=int, default=None, help="decks run at once (CHARACTERISE_JOBS, else one a deck)")
    options = parser.parse_args(argv)
    try:
        values = corner()
        if values["name"] not in pulse.TRIM:
            raise CharacteriseError(f"no trim code for corner {values['name']}")
        trim = pulse.TRIM[values["name"]]
        folder = values["dir"]
        spice.spiceinit(folder)
        (folder / "cells.spice").write_text(spice.unique_subcircuits(values["netlist"].read_text()))

        # longest first, so the last to start is a short one
        decks = {f"sampling_{code}": sampling_deck(values, code) for code in PI_CODES}
        decks |= {f"pulse_c{code}": pulse_deck(values, code, trim) for code in options.codes}
        decks["slicer"] = slicer_deck(values)
        jobs = options.jobs or jobs_default(len(decks))
        done, failures = pulse.run_all(decks, folder, jobs)
        if failures:
            raise CharacteriseError("; ".join(failures))

        figures = {}
        out = options.out
        responses = {}
        for code in options.codes:
            axis, banks, found = measure_pulse(folder, code)
            responses[code] = (axis, banks)
            figures[f"pulse_c{code}_main_mv"] = 1e3 * found["main"]
            figures[f"pulse_c{code}_main_ps"] = 1e12 * found["time"]
            figures[f"pulse_c{code}_hm1"] = found[-1]
            figures[f"pulse_c{code}_h1"] = found[1]
            figures[f"pulse_c{code}_h2"] = found[2]
        instants = {}
        for code in PI_CODES:
            log = done[f"sampling_{code}"][0]
            found = instant(trials_from(log))
            instants[code] = found["instant"]
            checks = spice.figures(log)
            missing = [name for name in ("clock_swing_v", "tap_v") if name not in checks]
            if missing:
                raise CharacteriseError(f"sampling_{code} printed no {', '.join(missing)}")
            figures[f"sampling_code{code}_ps"] = 1e12 * found["instant"]
            figures[f"sampling_code{code}_spread_ps"] = 1e12 * found["spread"]
            figures[f"sampling_code{code}_drift_ps"] = 1e12 * found["drift"]
            figures[f"sampling_code{code}_clock_swing_v"] = checks["clock_swing_v"]
            figures[f"sampling_code{code}_tap_v"] = checks["tap_v"]
        slicer = slicer_figures(measure_slicer(folder))
        figures["slicer_offset_mv"] = 1e3 * slicer["offset"]
        figures["threshold_step_mv"] = 1e3 * slicer["threshold_step"]
        figures["trim_step_mv"] = 1e3 * slicer["trim_step"]

        # nothing is written until every deck has been measured
        out.mkdir(parents=True, exist_ok=True)
        for code, (axis, banks) in responses.items():
            pulse.write_response(out / f"pulse_c{code}.txt", axis, banks["a"], banks["b"])
        write_sampling(out / "sampling.txt", instants)
        write_slicers(out / "slicers.txt", slicer)
        write_corner(out / "corner.txt", {"corner": values["name"], "trim": trim, "vdd_v": values["vdd"], "vcc_v": values["vcc"]})
        for name, (_, seconds) in sorted(done.items()):
            figures[f"{name}_cpu_s"] = seconds
        figures["cpu_s"] = sum(seconds for _, seconds in done.values())
    except (CharacteriseError, pulse.PulseError, spice.SpiceError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"parameters of {values['name']} in {out}: pulse_c{{{','.join(str(code) for code in options.codes)}}}.txt, "
          "sampling.txt, slicers.txt, corner.txt")
    return 0


if __name__ == "__main__":
    sys.exit(main())
