import argparse
import os
import resource
import sys
import tomllib
from pathlib import Path

import numpy as np

from alster import eye, netlist, spice, streams
from alster import prbs, pwl

ROOT = Path(__file__).resolve().parents[2]
LANE = ROOT / "benches" / "lane"
UI = pwl.UI
LATENCY = 2.5e-9
BIT_RATE = 32e9
STREAM_LOAD = "45f"
CLOCK_PERIOD = 125e-12
CLOCK_EDGE = 20e-12
CLOCK_SWING = 0.5
CLOCK_COUPLING = "9.6p"

# POWER-UP
# vdd first, then vcc, then the reference, as the bias note asks. The clocks toggle once the
# centre tap of qbuf is up, and the PRBS leaves the transmitter once every block has settled.
VDD_RISE = (0.0, 0.5e-9)
VCC_RISE = (0.5e-9, 1.5e-9)
IREF_RISE = (1.5e-9, 2.0e-9)
CLOCK_START = 6e-9
TAP_RUN = 20e-9
TAP_GRID = 50e-12
STEP_MAX = 2e-12
# dacbias brings each threshold current within 1 % 8.1 to 10.8 ns after the reference
# (dacbias bench), and the first symbol is compared 2.4 ns after the launch
LAUNCH = 12e-9

# a slicer clock under this differential swing cannot switch the latch tails
CLOCK_LEAST = 0.15

SLICERS = ("a1", "a2", "a3", "ae", "b1", "b2", "b3", "be")
DATA = [f"s{n}" for n in range(16)]
ERRORS = ("e0", "e1")

# stream plan: sample m of stream sN carries symbol 8*m + phase + offset, MSB on s0..s7
PLAN = {"lane": {f"s{p}": (p, "msb") for p in range(8)} | {f"s{p + 8}": (p, "lsb") for p in range(8)}}
# symbol phase of each error stream's sample, as designed in dmx1 and dmx2. The ideal lane's
# error flops have no half-cycle latch, so its error streams lead the data by one sample.
ERROR_PHASE = {"transistor": {"e0": 5, "e1": 4}, "behavioural": {"e0": 8, "e1": 9}}

# Each data slicer of a bank must be high clearly more often than the slicer above it: t1
# over three levels, t2 over two, t3 over one. The error slicer must be high clearly less
# often than t2. A dead DAC puts every slicer of the bank on the same share, and a wrong sign
# puts t1 on t3's.
ONES_MARGIN = 0.1


class LaneError(RuntimeError):
    pass


def corner():
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VCC", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise LaneError(f"not run by signoff: {', '.join(missing)} unset")
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vcc": float(os.environ["SIGNOFF_VCC"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
    }


def codes(name):
    table = tomllib.loads((LANE / "codes.toml").read_text())
    if name not in table:
        raise LaneError(f"codes.toml has no codes for {name}")
    return table[name]


def bits(value, width):
    return [(int(value) >> position) & 1 for position in range(width)]


def code_pins(found):
    """Each code input of rx_lane, tied to vdd (1) or vss (0)."""
    pins = {}
    for position, bit in enumerate(bits(found["trim"], 4)):
        pins[f"t{position}"] = bit
    pins["cal"] = 0
    for position, bit in enumerate(bits(found["ctle"], 3)):
        pins[f"eq{position}"] = bit
    code = int(found["pi"]) % 64
    quadrant, step = divmod(code, 16)
    on_q = step if quadrant in (0, 2) else 16 - step
    for unit in range(16):
        pins[f"w{unit}"] = int(unit < on_q)
    pins["qi"] = int(quadrant in (1, 2))
    pins["qq"] = int(quadrant in (2, 3))
    for slicer in SLICERS:
        threshold = int(found["threshold"][slicer])
        offset = int(found["offset"][slicer])
        if abs(threshold) > 127 or abs(offset) > 63:
            raise LaneError(f"code out of range for slicer {slicer}")
        for position, bit in enumerate(bits(abs(threshold), 7)):
            pins[f"{slicer}_th{position}"] = bit
        pins[f"{slicer}_ths"] = int(threshold > 0)
        for position, bit in enumerate(bits(abs(offset), 6)):
            pins[f"{slicer}_of{position}"] = bit
        pins[f"{slicer}_ofs"] = int(offset > 0)
    return pins


def lane_instance(top, pins):
    ports = ["rxp", "rxn", "ck0", "ck90", "ck180", "ck270", "iref"]
    ports += ["t0", "t1", "t2", "t3", "cal", "eq0", "eq1", "eq2"]
    ports += [f"w{unit}" for unit in range(16)] + ["qi", "qq"]
    for slicer in SLICERS:
        ports += [f"{slicer}_th{n}" for n in range(7)] + [f"{slicer}_ths"]
        ports += [f"{slicer}_of{n}" for n in range(6)] + [f"{slicer}_ofs"]
    nets = []
    for port in ports:
        nets.append(port if port not in pins else ("vdd" if pins[port] else "0"))
    nets += DATA + list(ERRORS) + ["ck2", "sap", "san", "sbp", "sbn", "vcc", "vdd", "0"]
    lines, line = [], "xlane"
    for net in nets:
        if len(line) > 100:
            lines.append(line)
            line = "+"
        line += f" {net}"
    lines.append(f"{line} {top}")
    return "\n".join(lines)


def inline_lane(pins, keep=None):
    """The body of rx_lane at the top level of the deck, its code pins tied to vdd or vss.

    ngspice renames a subcircuit's vdd and vcc pins to {vdd} and {vcc}, new and floating
    nodes, once they sit three subcircuits deep, because the corner defines parameters of
    those names. The lane's blocks therefore sit at the top level, as in their own benches.
    keep, if given, names the instances to take.
    """
    text = (LANE / "rx_lane.spice").read_text().splitlines()
    starts = [n for n, line in enumerate(text) if line.lower().startswith(".subckt rx_lane")]
    ends = [n for n, line in enumerate(text) if line.lower().startswith(".ends")]
    if len(starts) != 1 or not ends:
        raise LaneError("rx_lane.spice holds no single rx_lane subcircuit")
    first = starts[0] + 1
    while first < len(text) and text[first].startswith("+"):
        first += 1
    mapping = {port: ("vdd" if bit else "0") for port, bit in pins.items()}
    mapping["vss"] = "0"
    body, taking = [], True
    for line in text[first:ends[-1]]:
        words = line.split()
        if not words or line.startswith("*"):
            if keep is None:
                body.append(line)
            continue
        if not line.startswith("+"):
            taking = keep is None or words[0] in keep
        if not taking:
            continue
        head = words[:1] if not line.startswith("+") else ["+"]
        rest = words[1:]
        body.append(" ".join(head + [mapping.get(word, word) for word in rest]))
    if keep is not None:
        found = {line.split()[0] for line in body if not line.startswith("+")}
        if set(keep) - found:
            raise LaneError(f"rx_lane has no instance {sorted(set(keep) - found)}")
    return "\n".join(body)


# SOURCES

def ramp(name, plus, minus, rise, final, kind="v"):
    start, stop = rise
    held = f" {start:.4e} 0" if start > 0 else ""
    return f"{kind}{name} {plus} {minus} pwl(0 0{held} {stop:.4e} {final:.6g})"


def supplies(corner_values):
    return [
        ramp("vdd", "vdd", "0", VDD_RISE, corner_values["vdd"]),
        ramp("vcc", "vcc", "0", VCC_RISE, corner_values["vcc"]),
        ramp("ref", "vcc", "iref", IREF_RISE, 100e-6, kind="i"),
        "rref vcc iref 10meg",
    ]


def follow(time, volts, until, grid=TAP_GRID):
    """Breakpoints of a waveform on a grid up to `until`, held at its last value after that."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2:
        raise LaneError("a followed waveform needs equal time and voltage arrays")
    if not np.all(np.isfinite(volts)) or np.any(np.diff(time) <= 0):
        raise LaneError("a followed waveform is garbled")
    if not time[0] <= grid < until <= time[-1]:
        raise LaneError(f"a followed waveform must cover 0 to {until:.3g} s")
    grid_times = np.arange(0.0, until + grid / 2, grid)
    return [(float(t), float(v)) for t, v in zip(grid_times, np.interp(grid_times, time, volts))]


def pwl_of(points, shift=0.0):
    return "pwl(" + " ".join(f"{t:.4e} {v + shift:.6g}" for t, v in points) + ")"


def phase_delay(phase, period=CLOCK_PERIOD, edge=CLOCK_EDGE):
    """Pulse delay that puts a phase's rising mid-level crossing at phase / 360 * period."""
    return (phase / 360 * period - edge / 2) % period


def clock_sources(tap, start=CLOCK_START, period=CLOCK_PERIOD, edge=CLOCK_EDGE, swing=CLOCK_SWING):
    """Four quadrature phases through 50 ohm and 9.6 pF, crossing their mid level at
    t = phase + n * period.

    qbuf terminates them on its own centre tap behind 2 kohm, so each source's mean level
    follows that tap (tap: breakpoints from qbuf's own power-up) and the coupling caps hold
    no charge. A phase sits at the tap until its first edge after `start`.
    """
    lines = []
    for phase in (0, 90, 180, 270):
        delay = phase_delay(phase, period, edge)
        delay += period * np.ceil((start - delay) / period)
        level = [(t, v + swing / 2) for t, v in tap if t < delay] + [(delay, tap_at(tap, delay) + swing / 2)]
        level += [(delay + edge, tap_at(tap, delay + edge))]
        level += [(t, v) for t, v in tap if t > delay + edge]
        lines.append(f"vck{phase}dc ck{phase}_dc 0 {pwl_of(level)}")
        lines.append(
            f"vck{phase} ck{phase}_src ck{phase}_dc pulse({-swing / 2} {swing / 2} {delay:.4e} {edge:.3e} "
            f"{edge:.3e} {period / 2 - edge:.4e} {period:.4e})"
        )
        lines.append(f"rck{phase} ck{phase}_src ck{phase}_ac 50")
        lines.append(f"cck{phase} ck{phase}_ac ck{phase} {CLOCK_COUPLING}")
    return "\n".join(lines)


def tap_at(points, when):
    times = [t for t, _ in points]
    volts = [v for _, v in points]
    return float(np.interp(when, times, volts))


def transmitter(stimulus, centre):
    """The bench transmitter around a common mode that follows the termination's centre tap,
    so the channel's coupling capacitors carry no charge."""
    return [
        f"vtxcm txcm 0 {pwl_of(centre)}",
        f"vtxp txp txcm {stimulus.pwl_p}",
        f"vtxn txn txcm {stimulus.pwl_n}",
        "xtx txp txn tp tn 0 tx",
        "xch tp tn rxp rxn channel",
    ]


def tap_deck(found, corner_values):
    """Bias, clock buffer and front end powering up alone, for the levels the bench sources follow."""
    keep = ("Xbias", "Xqbuf", "Xpadp", "Xpadn", "Xterm", "Xctle1")
    parts = [
        f"* lane centre taps at {corner_values['name']}",
        f".include {corner_values['header']}",
        ".include cells.spice",
        *supplies(corner_values),
        inline_lane(code_pins(found), keep=keep),
        "rdacload vcc ibdac 2k",
        "rpiload vcc ibpi 2k",
        ".options klu",
        f".tran 10p {TAP_RUN:.3e} 0 10p uic",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata tap.txt v(xqbuf.vt) v(xterm.ct)",
        ".endc",
        ".end",
    ]
    return "\n".join(parts) + "\n"


# DECK

# THRESHOLD CURRENTS
# Each threshold DAC's current is the sum of its two sign switches' channel currents.
def dac_current(slicer, switch):
    return f"@n.x{slicer}.xth.x{switch}.nsg13_hv_nmos[ids]"


DAC_SWITCHES = ("msn", "msp")
# the current at the first compared symbol is averaged over one clock period, the final one
# over the last nanosecond of the run
CURRENT_WINDOW = CLOCK_PERIOD
FINAL_WINDOW = 1e-9

PROBES = (
    ["v(xqbuf.vt)", "v(xterm.ct)", "v(pip)", "v(pin)", "v(ckp)", "v(ckn)", "v(vbdac)", "v(vbcas)"]
    + [f"v({slicer}{side})" for slicer in SLICERS for side in "pn"]
    + [dac_current(slicer, switch) for slicer in SLICERS for switch in DAC_SWITCHES]
)


def deck(kind, found, corner_values, symbols, stop, launch, step_max, taps=None, hbts=()):
    vcc, vdd = corner_values["vcc"], corner_values["vdd"]
    stimulus = pwl.prbs7_stimulus(len(symbols), t0=launch)
    parts = [f"* lane at {corner_values['name']}, {kind}"]
    parts += [
        f".include {ROOT / 'benches' / 'models' / 'channel.spice'}",
        f".include {ROOT / 'benches' / 'models' / 'tx.spice'}",
    ]
    saved = ["v(sap)", "v(san)", "v(sbp)", "v(sbn)", "v(ck2)"] + [f"v({n})" for n in DATA + list(ERRORS)]
    saved += ["i(vvcc)", "i(vvdd)"] if kind == "transistor" else ["i(vcc)", "i(vdd)"]
    if kind == "transistor":
        parts += [f".include {corner_values['header']}", ".include cells.spice"]
        parts += supplies(corner_values)
        parts += transmitter(stimulus, taps["ct"])
        parts.append(clock_sources(taps["vt"]))
        parts.append(inline_lane(code_pins(found)))
        saved += PROBES
        analysis = [".options klu", f".tran 1p {stop:.4e} 0 {step_max:.3e} uic"]
    else:
        parts.append(".include rx_lane_behavioural.spice")
        parts += [
            f"vcc vcc 0 {vcc}",
            f"vdd vdd 0 {vdd}",
            f"vtxp txp 0 {stimulus.pwl_p}",
            f"vtxn txn 0 {stimulus.pwl_n}",
            "xtx txp txn tp tn 0 tx",
            "xch tp tn rxp rxn channel",
            ideal_clocks(),
            "iref vcc iref 100u",
            "rref vcc iref 10meg",
        ]
        parts.append(lane_instance("rx_lane_behavioural", code_pins(found)) + f" phase_ps={found['behavioural_phase_ps']}")
        analysis = [f".tran 0.5p {stop:.4e} 0 0.5p"]

    # LOADS
    # each CMOS output sees 200 um of wire and one 1:8 input
    for name in DATA + list(ERRORS) + ["ck2"]:
        parts.append(f"cload_{name} {name} 0 {STREAM_LOAD}")
    parts += [save_lines(saved + netlist.saved_nodes(hbts))] + analysis
    parts += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata lane.txt {' '.join(saved)}",
        *netlist.vce_lines(hbts, launch),
        ".endc",
        ".end",
    ]
    return "\n".join(parts) + "\n"


def save_lines(vectors, width=100):
    lines, line = [], ".save"
    for name in vectors:
        if len(line) > width:
            lines.append(line)
            line = "+"
        line += f" {name}"
    lines.append(line)
    return "\n".join(lines)


def ideal_clocks(period=CLOCK_PERIOD, edge=CLOCK_EDGE, swing=CLOCK_SWING):
    lines = []
    for phase in (0, 90, 180, 270):
        delay = phase_delay(phase, period, edge)
        lines.append(
            f"vck{phase} ck{phase} 0 pulse(0 {swing} {delay:.4e} {edge:.3e} {edge:.3e} "
            f"{period / 2 - edge:.4e} {period:.4e})"
        )
    return "\n".join(lines)


# MEASUREMENTS

def power(data, vcc, vdd, start, currents=("i(vcc)", "i(vdd)")):
    """Mean supply power in watts over the run after `start`."""
    time = data["time"]
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise LaneError("no supply current after settling")
    span = time[keep][-1] - time[keep][0]
    drawn = -(vcc * data[currents[0]] + vdd * data[currents[1]])
    return float(np.trapezoid(drawn[keep], time[keep]) / span)


def swing(time, volts, start, stop):
    """Peak-to-peak of a waveform between start and stop."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    keep = (time >= start) & (time <= stop)
    if time.shape != volts.shape or np.count_nonzero(keep) < 2:
        raise LaneError("no samples in the swing window")
    if not np.all(np.isfinite(volts[keep])):
        raise LaneError("a swing waveform is not finite")
    return float(volts[keep].max() - volts[keep].min())


def ones_share(time, volts, start, stop):
    """Share of the time between start and stop that a differential output spends above zero."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    keep = (time >= start) & (time <= stop)
    if time.shape != volts.shape or np.count_nonzero(keep) < 2:
        raise LaneError("no samples in the decision window")
    if not np.all(np.isfinite(volts[keep])):
        raise LaneError("a decision waveform is not finite")
    t, high = time[keep], (volts[keep] > 0).astype(float)
    return float(np.trapezoid(high, t) / (t[-1] - t[0]))


def dead_slicers(shares, margin=ONES_MARGIN):
    """Outer slicers whose share of ones is not clearly apart from that of the next slicer in."""
    flagged = []
    for bank in "ab":
        one, two, three, error = (shares[f"{bank}{slicer}"] for slicer in "123e")
        if one - two < margin:
            flagged.append(f"{bank}1")
        if two - three < margin:
            flagged.append(f"{bank}3")
        # On the outer level the error slicer fires on about half the +3 symbols, so its share
        # sits near half of t3's or closer; dead or wrongly signed, it meets t2's or passes it.
        if two - error < margin:
            flagged.append(f"{bank}e")
    return sorted(flagged)


def demultiplexer_deck(corner_values):
    """des8_energy at this corner: eighteen 1:8s and their divider in a run of their own."""
    text = (ROOT / "benches" / "des8_energy.sp").read_text().splitlines()
    keep = [line for line in text[1:] if not line.lower().startswith((".include", ".lib"))]
    return "\n".join(
        ["* des8_energy for the lane", f".include {corner_values['header']}", ".include cells.spice"] + keep
    ) + "\n"


def demultiplexer_power(log):
    found = spice.figures(log)
    if "power_mw" not in found:
        raise LaneError("des8_energy printed no power_mw")
    return 1e-3 * found["power_mw"]


def measure(data, symbols, vdd, settle, flight, launch, kind):
    time = data["time"]
    outputs = {name: data[f"v({name})"] for name in DATA + list(ERRORS)}
    edges, sampled, margin = streams.sample(time, data["v(ck2)"], outputs, vdd / 2, after=settle)
    msb, lsb = symbols_to_bits(symbols)
    # the first sample left the transmitter at most LATENCY before it reached the CMOS clock
    newest = int((edges[0] - flight - launch) / UI)
    oldest = int((edges[0] - flight - launch - LATENCY) / UI)
    result = streams.compare({name: sampled[name] for name in DATA}, PLAN, msb, lsb, range(oldest, newest + 1))
    figures = {
        "symbol_errors": len(result["errors"]),
        "symbols_checked": result["checked"],
        "stream_margin_v": margin,
        "stream_offset": result["offset"],
    }
    for name in ERRORS:
        found = streams.error_index(sampled[name], symbols, result["offset"], range(-8, 16))
        if found["phase"] is not None:
            figures[f"{name}_symbol_phase"] = found["phase"]
        figures[f"{name}_designed_phase"] = ERROR_PHASE[kind][name]
        figures[f"{name}_stray_ones"] = found["stray"]
        figures[f"{name}_missed_tops"] = found["miss"]
        figures[f"{name}_ones_on_top"] = found["hits"]

    first = int(np.ceil((settle - flight - launch) / UI))
    last = len(symbols) - 4
    chosen = np.asarray(symbols[first:last])
    heights, widths = [], []
    for bank, positive, negative in (("a", "v(sap)", "v(san)"), ("b", "v(sbp)", "v(sbn)")):
        found = eye.measure(time, data[positive] - data[negative], chosen, launch + first * UI, UI, range(0, 128))
        heights.append(found["height"])
        widths.append(found["width"])
        centre = launch + (first + found["lag"] + found["phase_ui"]) * UI
        figures[f"eye_centre_{bank}_ps"] = 1e12 * (centre % UI)
        figures[f"eye_height_{bank}_mv"] = 1e3 * found["height"]
        figures[f"outer_level_{bank}_mv"] = 1e3 * (found["levels"][3] - found["levels"][-3]) / 2
        if bank == "a":
            figures["eye_start_ns"] = 1e9 * (launch + (first + found["lag"]) * UI)
            figures["eye_stop_ns"] = 1e9 * (launch + (last + found["lag"]) * UI)
    figures["eye_height_mv"] = 1e3 * min(heights)
    figures["eye_width_ui"] = min(widths)
    return figures, result["errors"], sampled


def symbols_to_bits(symbols):
    pairs = np.array(prbs.gray_bits(symbols)).reshape(-1, 2)
    return pairs[:, 0], pairs[:, 1]


def taps_from(path, until):
    data = spice.read_columns(path)
    return {
        "vt": follow(data["time"], data["v(xqbuf.vt)"], until),
        "ct": follow(data["time"], data["v(xterm.ct)"], until),
    }


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lane")
    parser.add_argument("--behavioural", action="store_true", help="close the bench on ideal blocks")
    parser.add_argument("--symbols", type=int, default=140)
    parser.add_argument("--step-max", type=float, default=STEP_MAX, help="largest time step of the lane run, s")
    parser.add_argument("--launch", type=float, default=LAUNCH, help="time the first symbol leaves the transmitter, s")
    options = parser.parse_args(argv)
    demultiplexer = None
    try:
        values = corner()
        found = codes(values["name"])
        symbols = prbs.prbs7_symbols(options.symbols)
        kind = "behavioural" if options.behavioural else "transistor"
        folder = values["dir"]
        spice.spiceinit(folder)
        flight = float(found.get("flight_s", 1.0e-9))
        if kind == "transistor":
            (folder / "cells.spice").write_text(spice.unique_subcircuits(values["netlist"].read_text()))
            launch = options.launch
        else:
            (folder / "rx_lane_behavioural.spice").write_text((LANE / "rx_lane_behavioural.spice").read_text())
            launch = pwl.T0
        stop = launch + flight + len(symbols) * UI + 2.0e-9
        settle = launch + flight + 1.0e-9
        taps = None
        if kind == "transistor":
            demultiplexer = spice.start(demultiplexer_deck(values), folder, "des8_energy")
            spice.run(tap_deck(found, values), folder, "tap")
            taps = taps_from(folder / "tap.txt", TAP_RUN)
        hbts = []
        if kind == "transistor":
            hbts = netlist.devices((folder / "cells.spice").read_text(), inline_lane(code_pins(found)), "npn13g2")
            if not hbts:
                raise LaneError("the lane netlist holds no HBT")
        before = cpu_seconds()
        log = spice.run(deck(kind, found, values, symbols, stop, launch, options.step_max, taps, hbts), folder, "lane")
        cost = cpu_seconds() - before
        data = spice.read_columns(folder / "lane.txt")
        figures, errors, _ = measure(data, symbols, values["vdd"], settle, flight, launch, kind)
        figures["simulated_ns"] = 1e9 * stop
        figures["cpu_s"] = cost
        figures["cpu_s_per_bit"] = cost / (stop * BIT_RATE)
        failures = phase_failures(figures)
        if kind == "transistor":
            more, failed = start_up(data, launch, settle, stop, found["threshold"])
            failures += failed
            figures |= more
            largest, device = netlist.largest_vce(log, len(hbts))
            figures["hbt_vce_max_v"] = largest
            lane_power = power(data, values["vcc"], values["vdd"], settle, ("i(vvcc)", "i(vvdd)"))
            demux_power = demultiplexer_power(spice.finish(demultiplexer))
            figures["lane_power_mw"] = 1e3 * lane_power
            figures["demultiplexer_power_mw"] = 1e3 * demux_power
            figures["energy_pj_per_bit"] = 1e12 * (lane_power + demux_power) / BIT_RATE
        else:
            figures["lane_power_mw"] = 1e3 * power(data, values["vcc"], values["vdd"], settle)
    except (LaneError, spice.SpiceError, eye.EyeError, streams.StreamError, netlist.NetlistError) as error:
        if demultiplexer is not None and demultiplexer[0].poll() is None:
            demultiplexer[0].kill()
        print(f"lane: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("error_symbols:", " ".join(str(index) for index in errors) or "none")
    if kind == "transistor":
        print(f"hbt_vce_max_device: {device}, from the launch to the end of the run")
    for failure in failures:
        print(f"lane: {failure}", file=sys.stderr)
    return 1 if failures else 0


def phase_failures(figures):
    """A failure for each error stream whose symbol phase is not found or is not the designed one."""
    failures = []
    for name in ERRORS:
        designed = figures[f"{name}_designed_phase"]
        hits, stray = figures[f"{name}_ones_on_top"], figures[f"{name}_stray_ones"]
        if f"{name}_symbol_phase" not in figures:
            why = "no one on a +3 symbol at any phase" if hits == 0 else f"{hits} ones on +3 symbols fit more than one phase"
            failures.append(f"{name}'s symbol phase is not found: {why} ({stray} ones elsewhere)")
        elif figures[f"{name}_symbol_phase"] != designed:
            failures.append(f"{name} lands on symbol phase {figures[f'{name}_symbol_phase']}, designed {designed}")
    return failures


def mean_between(time, values, start, stop):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    keep = (time >= start) & (time <= stop)
    if time.shape != values.shape or np.count_nonzero(keep) < 2:
        raise LaneError("no samples in an averaging window")
    if not np.all(np.isfinite(values[keep])):
        raise LaneError("a current waveform is not finite")
    return float(np.trapezoid(values[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def threshold_errors(time, currents, codes, first, stop):
    """Each slicer's threshold current at the first compared symbol against its final value,
    in percent, for the slicers whose threshold code is not zero."""
    errors = {}
    for slicer, current in currents.items():
        if int(codes[slicer]) == 0:
            continue
        final = mean_between(time, current, stop - FINAL_WINDOW, stop)
        if not abs(final) > 0:
            raise LaneError(f"slicer {slicer} draws no threshold current at the end of the run")
        early = mean_between(time, current, first, first + CURRENT_WINDOW)
        errors[slicer] = 100 * (early / final - 1)
    if not errors:
        raise LaneError("no slicer has a threshold code")
    return errors


def start_up(data, launch, settle, stop, thresholds=None):
    """Clock and bias state at the launch, and each slicer's share of ones while data is compared.

    Returns the figures and a failure for a clock that has not reached the slicers and for
    slicers that decide as if their threshold DACs were dead.
    """
    time = data["time"]
    window = (launch - 2 * CLOCK_PERIOD, launch)
    figures = {
        "tap_at_launch_v": float(np.interp(launch, time, data["v(xqbuf.vt)"])),
        "pi_swing_v": swing(time, data["v(pip)"] - data["v(pin)"], *window) / 2,
        "slicer_clock_swing_v": swing(time, data["v(ckp)"] - data["v(ckn)"], *window) / 2,
        "vbdac_at_launch_v": float(np.interp(launch, time, data["v(vbdac)"])),
    }
    failures = []
    if figures["slicer_clock_swing_v"] < CLOCK_LEAST:
        failures.append(f"the slicer clock swings {figures['slicer_clock_swing_v']:.3f} V at the launch")
    shares = {
        slicer: ones_share(time, data[f"v({slicer}p)"] - data[f"v({slicer}n)"], settle, stop)
        for slicer in SLICERS
    }
    for slicer, share in shares.items():
        figures[f"ones_{slicer}"] = share
    dead = dead_slicers(shares)
    if dead:
        failures.append(f"slicers {', '.join(dead)} decide as if their thresholds were off")
    if thresholds is not None:
        currents = {
            slicer: sum(np.asarray(data[dac_current(slicer, switch)], dtype=float) for switch in DAC_SWITCHES)
            for slicer in SLICERS
        }
        errors = threshold_errors(time, currents, thresholds, settle, stop)
        for slicer, error in errors.items():
            figures[f"threshold_current_error_pct_{slicer}"] = error
        worst = max(errors, key=lambda slicer: abs(errors[slicer]))
        figures["threshold_current_error_pct"] = errors[worst]
    return figures, failures


if __name__ == "__main__":
    sys.exit(main())
