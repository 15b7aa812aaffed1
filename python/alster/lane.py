import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from alster import eye, spice, streams
from alster import prbs, pwl

ROOT = Path(__file__).resolve().parents[2]
LANE = ROOT / "benches" / "lane"
UI = pwl.UI
LAUNCH = pwl.T0
LATENCY = 2.5e-9
BIT_RATE = 32e9
STEP = 0.5e-12
STREAM_LOAD = "45f"
CLOCK_SWING = 0.5
CLOCK_COUPLING = "9.6p"
RAMP = 2e-9
START_TIME = 40e-9
START_STEP = 10e-12
START_STEP_MAX = 50e-12
NODE_VOLTAGE = re.compile(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$")

SLICERS = ("a1", "a2", "a3", "ae", "b1", "b2", "b3", "be")
DATA = [f"s{n}" for n in range(16)]
ERRORS = ("e0", "e1")

# stream plan: sample m of stream sN carries symbol 8*m + phase + offset, MSB on s0..s7
PLAN = {"lane": {f"s{p}": (p, "msb") for p in range(8)} | {f"s{p + 8}": (p, "lsb") for p in range(8)}}
# symbol phase of each error stream's sample, as designed in dmx1 and dmx2 (and in the ideal lane)
ERROR_PHASE = {"transistor": {"e0": 6, "e1": 5}, "behavioural": {"e0": 0, "e1": 1}}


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
    found = table.get(name) or table.get("tt")
    if found is None:
        raise LaneError("codes.toml has no codes for tt")
    return found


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
    lines, line = [], f"xlane"
    for net in nets:
        if len(line) > 100:
            lines.append(line)
            line = "+"
        line += f" {net}"
    lines.append(f"{line} {top}")
    return "\n".join(lines)


def inline_lane(pins):
    """The body of rx_lane at the top level of the deck, its code pins tied to vdd or vss.

    ngspice renames a subcircuit's vdd and vcc pins to {vdd} and {vcc}, new and floating
    nodes, once they sit three subcircuits deep, because the corner defines parameters of
    those names. The lane's blocks therefore sit at the top level, as in their own benches.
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
    body = []
    for line in text[first:ends[-1]]:
        words = line.split()
        if not words or line.startswith("*"):
            body.append(line)
            continue
        head = words[:1] if not line.startswith("+") else ["+"]
        rest = words[1:]
        body.append(" ".join(head + [mapping.get(word, word) for word in rest]))
    return "\n".join(body)


def clock_sources(period=125e-12, edge=20e-12, swing=CLOCK_SWING):
    """Four quadrature phases, each through 50 ohm and 9.6 pF, crossing their mid level at t = phase.

    qbuf sets its own common mode, so the phases reach it ac-coupled, as in the clock bench.
    """
    lines = []
    for phase in (0, 90, 180, 270):
        delay = phase / 360 * period - edge / 2
        delay %= period
        lines.append(
            f"vck{phase} ck{phase}_src 0 pulse(0 {swing} {delay:.4e} {edge:.3e} {edge:.3e} "
            f"{period / 2 - edge:.4e} {period:.4e})"
        )
        lines.append(f"rck{phase} ck{phase}_src ck{phase}_ac 50")
        lines.append(f"cck{phase} ck{phase}_ac ck{phase} {CLOCK_COUPLING}")
    return "\n".join(lines)


def body(kind, found, corner_values, symbols, cells="cells.spice"):
    """The lane deck without its analysis: models, cells, channel, sources and loads."""
    vcc, vdd = corner_values["vcc"], corner_values["vdd"]
    stimulus = pwl.prbs7_stimulus(len(symbols), t0=LAUNCH)
    parts = [f"* lane at {corner_values['name']}, {kind}"]
    if kind == "transistor":
        parts.append(f".include {corner_values['header']}")
        parts.append(f".include {cells}")
        top = "rx_lane"
    else:
        parts.append(".include rx_lane_behavioural.spice")
        top = "rx_lane_behavioural"
    parts += [
        f".include {ROOT / 'benches' / 'models' / 'channel.spice'}",
        f".include {ROOT / 'benches' / 'models' / 'tx.spice'}",
    ]
    parts += [
        f"vcc vcc 0 {vcc}",
        f"vdd vdd 0 {vdd}",
        f"vtxp txp 0 {stimulus.pwl_p}",
        f"vtxn txn 0 {stimulus.pwl_n}",
        "xtx txp txn tp tn 0 tx",
        "xch tp tn rxp rxn channel",
        clock_sources(),
        "iref vcc iref 100u",
        "rref vcc iref 10meg",
    ]
    if kind == "transistor":
        parts.append(inline_lane(code_pins(found)))
    else:
        parts.append(lane_instance(top, code_pins(found)) + f" phase_ps={found['behavioural_phase_ps']}")

    # LOADS
    # each CMOS output sees 200 um of wire and one 1:8 input
    for name in DATA + list(ERRORS) + ["ck2"]:
        parts.append(f"cload_{name} {name} 0 {STREAM_LOAD}")
    return parts


def deck(kind, found, corner_values, symbols, stop, seeds=()):
    parts = body(kind, found, corner_values, symbols)
    parts += list(seeds)
    saved = ["v(sap)", "v(san)", "v(sbp)", "v(sbn)", "v(ck2)"] + [f"v({n})" for n in DATA + list(ERRORS)]
    saved += ["i(vcc)", "i(vdd)"]
    parts += [
        f".save {' '.join(saved)}",
        f".tran {STEP:.3e} {stop:.4e} 0 {STEP:.3e}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata lane.txt {' '.join(saved)}",
        ".endc",
        ".end",
    ]
    return "\n".join(parts) + "\n"


def start_deck(found, corner_values):
    """The receiver alone powering up from zero with its inputs at rest.

    Newton does not reach the lane's operating point from any start, so the lane run
    begins from the state that this run ends in. vdd ramps up first and then vcc with the
    reference, the clock inputs sit at their mean level and the pads are left to the
    termination.
    """
    vcc, vdd = corner_values["vcc"], corner_values["vdd"]
    parts = [
        f"* lane start-up at {corner_values['name']}",
        f".include {corner_values['header']}",
        ".include cells.spice",
        f"vdd vdd 0 pwl(0 0 {RAMP:.3e} {vdd})",
        f"vcc vcc 0 pwl(0 0 {RAMP:.3e} 0 {2 * RAMP:.3e} {vcc})",
        f"iref vcc iref pwl(0 0 {RAMP:.3e} 0 {2 * RAMP:.3e} 100u)",
        "rref vcc iref 10meg",
    ]
    for phase in (0, 90, 180, 270):
        parts.append(f"vck{phase} ck{phase}_src 0 pwl(0 0 {RAMP:.3e} 0 {2 * RAMP:.3e} {CLOCK_SWING / 2})")
        parts.append(f"rck{phase} ck{phase}_src ck{phase}_ac 50")
        parts.append(f"cck{phase} ck{phase}_ac ck{phase} {CLOCK_COUPLING}")
    parts.append(inline_lane(code_pins(found)))
    for name in DATA + list(ERRORS) + ["ck2"]:
        parts.append(f"cload_{name} {name} 0 {STREAM_LOAD}")
    parts += [
        f".tran {START_STEP:.3e} {START_TIME:.3e} 0 {START_STEP_MAX:.3e} uic",
        ".control",
        "set num_threads=1",
        "run",
        "wrnodev start.txt",
        ".endc",
        ".end",
    ]
    return "\n".join(parts) + "\n"


def initial_conditions(path):
    """.ic lines from a wrnodev file."""
    path = Path(path)
    if not path.is_file():
        raise LaneError(f"{path} was not written")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("*") or not line.strip():
            continue
        match = NODE_VOLTAGE.match(line)
        if not match or not np.isfinite(float(match.group(2))):
            raise LaneError(f"{path}: cannot read {line!r}")
        lines.append(f".ic v({match.group(1)})={float(match.group(2)):.9g}")
    if not lines:
        raise LaneError(f"{path} holds no node voltage")
    return lines


def power(data, vcc, vdd, start):
    """Mean supply power in watts over the run after `start`."""
    time = data["time"]
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise LaneError("no supply current after settling")
    span = time[keep][-1] - time[keep][0]
    drawn = -(vcc * data["i(vcc)"] + vdd * data["i(vdd)"])
    return float(np.trapezoid(drawn[keep], time[keep]) / span)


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


def measure(data, symbols, vdd, settle, flight, kind):
    time = data["time"]
    outputs = {name: data[f"v({name})"] for name in DATA + list(ERRORS)}
    edges, sampled, margin = streams.sample(time, data["v(ck2)"], outputs, vdd / 2, after=settle)
    msb, lsb = symbols_to_bits(symbols)
    # the first sample left the transmitter at most LATENCY before it reached the CMOS clock
    newest = int((edges[0] - flight - LAUNCH) / UI)
    oldest = int((edges[0] - flight - LAUNCH - LATENCY) / UI)
    result = streams.compare({name: sampled[name] for name in DATA}, PLAN, msb, lsb, range(oldest, newest + 1))
    figures = {
        "symbol_errors": len(result["errors"]),
        "symbols_checked": result["checked"],
        "stream_margin_v": margin,
        "stream_offset": result["offset"],
    }
    for name in ERRORS:
        found = streams.error_index(sampled[name], symbols, result["offset"], range(-8, 16))
        figures[f"{name}_symbol_phase"] = found["phase"]
        figures[f"{name}_designed_phase"] = ERROR_PHASE[kind][name]
        figures[f"{name}_stray_ones"] = found["stray"]
        figures[f"{name}_ones_on_top"] = found["hits"]

    first = int(np.ceil((settle - flight - LAUNCH) / UI))
    last = len(symbols) - 4
    chosen = np.asarray(symbols[first:last])
    heights, widths = [], []
    for bank, positive, negative in (("a", "v(sap)", "v(san)"), ("b", "v(sbp)", "v(sbn)")):
        found = eye.measure(time, data[positive] - data[negative], chosen, LAUNCH + first * UI, UI, range(0, 128))
        heights.append(found["height"])
        widths.append(found["width"])
        centre = LAUNCH + (first + found["lag"] + found["phase_ui"]) * UI
        figures[f"eye_centre_{bank}_ps"] = 1e12 * (centre % UI)
    figures["eye_height_mv"] = 1e3 * min(heights)
    figures["eye_width_ui"] = min(widths)
    return figures, result["errors"]


def symbols_to_bits(symbols):
    pairs = np.array(prbs.gray_bits(symbols)).reshape(-1, 2)
    return pairs[:, 0], pairs[:, 1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lane")
    parser.add_argument("--behavioural", action="store_true", help="close the bench on ideal blocks")
    parser.add_argument("--symbols", type=int, default=200)
    options = parser.parse_args(argv)
    demultiplexer = None
    try:
        values = corner()
        found = codes(values["name"])
        symbols = prbs.prbs7_symbols(options.symbols)
        kind = "behavioural" if options.behavioural else "transistor"
        folder = values["dir"]
        spice.spiceinit(folder)
        if kind == "transistor":
            (folder / "cells.spice").write_text(spice.unique_subcircuits(values["netlist"].read_text()))
        else:
            (folder / "rx_lane_behavioural.spice").write_text((LANE / "rx_lane_behavioural.spice").read_text())
        flight = float(found.get("flight_s", 1.0e-9))
        stop = flight + len(symbols) * UI + 2.0e-9
        settle = flight + 1.0e-9
        seeds = ()
        demultiplexer = None
        if kind == "transistor":
            demultiplexer = spice.start(demultiplexer_deck(values), folder, "des8_energy")
            spice.run(start_deck(found, values), folder, "start")
            seeds = initial_conditions(folder / "start.txt")
        spice.run(deck(kind, found, values, symbols, stop, seeds), folder, "lane")
        data = spice.read_columns(folder / "lane.txt")
        figures, errors = measure(data, symbols, values["vdd"], settle=settle, flight=flight, kind=kind)
        lane_power = power(data, values["vcc"], values["vdd"], settle)
        figures["lane_power_mw"] = 1e3 * lane_power
        if demultiplexer is not None:
            demux_power = demultiplexer_power(spice.finish(demultiplexer))
            figures["demultiplexer_power_mw"] = 1e3 * demux_power
            figures["energy_pj_per_bit"] = 1e12 * (lane_power + demux_power) / BIT_RATE
    except (LaneError, spice.SpiceError, eye.EyeError, streams.StreamError) as error:
        if demultiplexer is not None and demultiplexer[0].poll() is None:
            demultiplexer[0].kill()
        print(f"lane: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("error_symbols:", " ".join(str(index) for index in errors) or "none")
    return 0


if __name__ == "__main__":
    sys.exit(main())
