import argparse
import re
import sys

import numpy as np

from alster import lane, netlist, spice

# HAZARDOUS ORDERS
# The reference is an input with no enable, so it can be present before vcc. It rises first
# and vcc ramps under it slowly enough for the bias to follow, with vdd held at 0 or up from
# the start. In the last case vdd and vcc come up with the reference held off, a state the
# power-up order allows for as long as the reference is late. The clocks start once vcc is up.
IREF_RISE = (0.0, 0.5e-9)
VCC_RISE = (1.0e-9, 11.0e-9)
CLOCK_START = 12e-9
TAP_RUN = 20e-9
# The Vce peaks of the ramp fall before 11.3 ns. The decks end 4 ns after the ramp, with the
# clocks running for the last 3 ns, long enough for the peaks that the clocks bring.
STOP = 15e-9
STEP_MAX = 2e-12
# vdd (None for the corner's) and whether the reference is on
CASES = {
    "vdd0": (0.0, True),
    "vdd114": (1.14, True),
    "refoff": (None, False),
}
# Vce counts from here on: the whole ramp, or once vcc is up with the reference off
WINDOW = {"vdd0": 0.0, "vdd114": 0.0, "refoff": VCC_RISE[1]}
VCE_LIMIT = 1.6

# HELPER CURRENT
# The probe resistor is XRcbh's twin, so its drop gives the corner's resistance.
HELPER_RESISTOR = "w=1u l=3.75u"
PROBE_CURRENT = 1e-3
# a junction carrying more than this while vdd is held at 0 is named
JUNCTION_LEAST = 100e-6


def supplies(corner_values, vdd, reference=True):
    return [
        f"vvdd vdd 0 {vdd}",
        lane.ramp("vcc", "vcc", "0", VCC_RISE, corner_values["vcc"]),
        lane.ramp("ref", "vcc", "iref", IREF_RISE, 100e-6 if reference else 0.0, kind="i"),
        "rref vcc iref 10meg",
    ]


def split_vdd(body):
    """The lane body with each block's vdd (code pins tied high among them) behind its own 0 V
    source, so a block's vdd current can be read alone. Returns the body and the source names."""
    lines, sources, current = [], [], None
    for line in body.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            lines.append(line)
            continue
        if not line.startswith("+"):
            current = words[0].lower()
        if "vdd" in words[1:]:
            net = f"vdd_{current}"
            words = words[:1] + [net if word == "vdd" else word for word in words[1:]]
            if current not in sources:
                sources.append(current)
        lines.append(" ".join(words))
    lines += [f"vsup_{name} vdd vdd_{name} 0" for name in sources]
    return "\n".join(lines), sources


def deck(corner_values, case, taps, hbts, blocks_body, blocks):
    vdd, reference = case_supply(corner_values, case)
    order = "reference before vcc" if reference else "reference off"
    parts = [
        f"* lane power-up at {corner_values['name']}, {order}, vdd at {vdd} V",
        f".include {lane.ROOT / 'benches' / 'models' / 'channel.spice'}",
        f".include {lane.ROOT / 'benches' / 'models' / 'tx.spice'}",
        f".include {corner_values['header']}",
        ".include cells.spice",
        *supplies(corner_values, vdd, reference),
        f"vtxcm txcm 0 {lane.pwl_of(taps['ct'])}",
        "vtxp txp txcm 0",
        "vtxn txn txcm 0",
        "xtx txp txn tp tn 0 tx",
        "xch tp tn rxp rxn channel",
        lane.clock_sources(taps["vt"], start=CLOCK_START),
        blocks_body,
        f"xprobe probe 0 0 rppd {HELPER_RESISTOR}",
        f"iprobe 0 probe {PROBE_CURRENT}",
    ]
    for name in lane.DATA + list(lane.ERRORS) + ["ck2"]:
        parts.append(f"cload_{name} {name} 0 {lane.STREAM_LOAD}")
    saved = ["v(vcc)", "v(vbn)", "v(iref)", "v(xbias.cbh)", "v(probe)", "i(vvcc)", "i(vvdd)"]
    saved += ["v(xpi.m)", "v(xpi.vbpi)", "v(xterm.ct)"]
    saved += [f"i(vsup_{name})" for name in blocks]
    parts += [lane.save_lines(saved + netlist.saved_nodes(hbts))]
    parts += [".options klu", f".tran 1p {STOP:.4e} 0 {STEP_MAX:.3e} uic"]
    parts += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata powerup.txt {' '.join(saved)}",
        *vce_lines(hbts, WINDOW[case]),
        ".endc",
        ".end",
    ]
    return "\n".join(parts) + "\n"


def case_supply(corner_values, case):
    vdd, reference = CASES[case]
    return (corner_values["vdd"] if vdd is None else vdd), reference


def vce_lines(hbts, start):
    """ngspice control lines that echo each HBT's largest Vce after `start` and the time of it
    (collector and emitter are the first and third terminals of npn13G2)."""
    lines = []
    for number, (name, terminals) in enumerate(hbts):
        collector, emitter = terminals[0], terminals[2]
        if collector is None:
            continue
        difference = f"v({collector})" if emitter is None else f"(v({collector}) - v({emitter}))"
        lines.append(f"let vce = {difference} * (time ge {start:.4e})")
        lines.append("let top = vecmax(vce)")
        lines.append("let at = vecmax(time * (vce ge top))")
        lines.append(f'echo "vce {name} $&top $&at"')
    return lines


# MEASUREMENTS

def helper(data, start=0.0):
    """Peak current (A) through the beta helper's collector resistor, the peak of that current
    times the helper's Vce (W), and the current at the end.

    The current is the drop across the resistor over its value, read from the twin that carries
    PROBE_CURRENT. The standby follower and the bleed resistor share the resistor with the
    helper, so both figures bound the helper's own from above.
    """
    time = np.asarray(data["time"], dtype=float)
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise lane.LaneError("no samples for the helper current")
    resistance = np.asarray(data["v(probe)"], dtype=float)[keep] / PROBE_CURRENT
    if not np.all(resistance > 0):
        raise lane.LaneError("the probe resistor reads no resistance")
    collector = np.asarray(data["v(xbias.cbh)"], dtype=float)[keep]
    current = (np.asarray(data["v(vcc)"], dtype=float)[keep] - collector) / resistance
    watts = current * (collector - np.asarray(data["v(vbn)"], dtype=float)[keep])
    return float(current.max()), float(watts.max()), float(current[-1])


def block_currents(data, names, start, least=JUNCTION_LEAST):
    """Blocks whose vdd current passes `least` in size after `start`, as name: (peak, final) in A,
    each signed as drawn from vdd."""
    time = np.asarray(data["time"], dtype=float)
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise lane.LaneError("no samples for the vdd currents")
    found = {}
    for name in names:
        key = f"i(vsup_{name})"
        if key not in data:
            raise lane.LaneError(f"no current for block {name}")
        # the source runs from vdd into the block, so its current is what the block draws
        drawn = np.asarray(data[key], dtype=float)[keep]
        peak = drawn[np.argmax(np.abs(drawn))]
        if abs(peak) > least:
            found[name] = (float(peak), float(drawn[-1]))
    return found


READING = re.compile(r"(?m)^vce (\S+) (\S+) (\S+)\s*$")


def readings(log, expected):
    """Each HBT's largest Vce and the time of it, as echoed by vce_lines, from a log that must
    hold `expected` of them; returned as (Vce, time, name), largest first."""
    found = READING.findall(log)
    if len(found) != expected:
        raise netlist.NetlistError(f"{len(found)} Vce readings for {expected} HBTs")
    values = []
    for name, value, when in found:
        try:
            numbers = float(value), float(when)
        except ValueError:
            raise netlist.NetlistError(f"Vce of {name} is not a number: {value} at {when}") from None
        if not np.all(np.isfinite(numbers)):
            raise netlist.NetlistError(f"Vce of {name} is not a number")
        values.append((*numbers, name))
    return sorted(values, reverse=True)


def over(found, limit=VCE_LIMIT):
    return [reading for reading in found if reading[0] > limit]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="powerup")
    parser.add_argument("--case", action="append", choices=list(CASES), help="run this case only (repeatable)")
    parser.add_argument("--jobs", type=int, default=len(CASES), help="decks run at once")
    options = parser.parse_args(argv)
    chosen = options.case or list(CASES)
    running = []
    try:
        values = lane.corner()
        found = lane.codes(values["name"])
        folder = values["dir"]
        spice.spiceinit(folder)
        cells = spice.unique_subcircuits(values["netlist"].read_text())
        (folder / "cells.spice").write_text(cells)
        body = lane.inline_lane(lane.code_pins(found))
        hbts = netlist.devices(cells, body, "npn13g2")
        if not hbts:
            raise lane.LaneError("the lane netlist holds no HBT")
        split, names = split_vdd(body)
        figures, lines = {}, []
        for case in chosen:
            if len(running) >= max(1, options.jobs):
                collect(running.pop(0), hbts, figures, lines, names)
            running.append(launch(case, values, found, cells, hbts, split, names))
        while running:
            collect(running.pop(0), hbts, figures, lines, names)
        ramps = [case for case in chosen if CASES[case][1]]
        if ramps:
            figures["bh_peak_ma"] = max(figures[f"bh_peak_ma_{case}"] for case in ramps)
            figures["hbt_vce_ramp_max_v"] = max(figures[f"hbt_vce_max_v_{case}"] for case in ramps)
    except (lane.LaneError, spice.SpiceError, netlist.NetlistError) as error:
        for _, _, (process, handle, _, _) in running:
            process.kill()
            process.wait()
            handle.close()
        print(f"powerup: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for line in lines:
        print(line)
    return 0


def launch(case, values, found, cells, hbts, split, names):
    sub = values["dir"] / case
    sub.mkdir(exist_ok=True)
    spice.spiceinit(sub)
    (sub / "cells.spice").write_text(cells)
    vdd, reference = case_supply(values, case)
    case_values = dict(values, vdd=vdd)
    before = lane.cpu_seconds()
    spice.run(tap_deck(found, case_values, reference), sub, "tap")
    tap_cpu = lane.cpu_seconds() - before
    taps = lane.taps_from(sub / "tap.txt", TAP_RUN)
    return case, tap_cpu, spice.start(deck(case_values, case, taps, hbts, split, names), sub, "powerup")


def collect(started, hbts, figures, lines, names):
    """Wait for one case's deck and add its figures and lines."""
    case, tap_cpu, run = started
    before = lane.cpu_seconds()
    log = spice.finish(run)
    figures[f"cpu_s_{case}"] = lane.cpu_seconds() - before
    figures[f"simulated_ns_{case}"] = 1e9 * STOP
    figures[f"tap_cpu_s_{case}"] = tap_cpu
    figures[f"tap_simulated_ns_{case}"] = 1e9 * TAP_RUN
    data = spice.read_columns(run[2].parent / "powerup.txt")
    peak, watts, final = helper(data)
    found = readings(log, len([hbt for hbt in hbts if hbt[1][0] is not None]))
    largest, _, device = found[0]
    figures[f"bh_peak_ma_{case}"] = 1e3 * peak
    figures[f"bh_peak_mw_{case}"] = 1e3 * watts
    figures[f"bh_final_ma_{case}"] = 1e3 * final
    figures[f"vbn_final_v_{case}"] = float(data["v(vbn)"][-1])
    figures[f"hbt_vce_max_v_{case}"] = largest
    if not CASES[case][1]:
        figures["hbt_vce_refoff_v"] = largest
    lines.append(f"hbt_vce_max_device_{case}: {device}, from {1e9 * WINDOW[case]:g} ns")
    for vce, when, name in over(found):
        lines.append(f"hbt_vce_over_{case}: {name} {vce:.3f} V at {1e9 * when:.2f} ns")
    if CASES[case][0] == 0.0:
        currents = block_currents(data, names, VCC_RISE[1])
        figures[f"junctions_over_100ua_{case}"] = len(currents)
        for name, (peak_current, last) in sorted(currents.items()):
            lines.append(f"vdd_current_{case}: {name} peak {1e6 * peak_current:.1f} uA, final {1e6 * last:.1f} uA")


def tap_deck(found, corner_values, reference=True):
    """lane.tap_deck with this bench's supplies in place of the lane's."""
    text = lane.tap_deck(found, corner_values)
    standard = "\n".join(lane.supplies(corner_values))
    if standard not in text:
        raise lane.LaneError("the tap deck's supplies are not where expected")
    return text.replace(standard, "\n".join(supplies(corner_values, corner_values["vdd"], reference)))


if __name__ == "__main__":
    sys.exit(main())
