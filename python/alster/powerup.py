import argparse
import sys

import numpy as np

from alster import lane, netlist, spice

# HAZARDOUS ORDER
# The reference is an input with no enable, so it can be present before vcc. It rises first
# and vcc ramps under it slowly enough for the bias to follow. vdd is either held at 0 or up
# from the start. The clocks start once vcc is up.
IREF_RISE = (0.0, 0.5e-9)
VCC_RISE = (1.0e-9, 11.0e-9)
CLOCK_START = 12e-9
TAP_RUN = 20e-9
STOP = 20e-9
STEP_MAX = 2e-12
VDD_CASES = {"vdd0": 0.0, "vdd114": 1.14}

# HELPER CURRENT
# The probe resistor is XRcbh's twin, so its drop gives the corner's resistance.
HELPER_RESISTOR = "w=1u l=3.75u"
PROBE_CURRENT = 1e-3
# a junction carrying more than this while vdd is held at 0 is named
JUNCTION_LEAST = 100e-6


def supplies(corner_values, vdd):
    return [
        f"vvdd vdd 0 {vdd}",
        lane.ramp("vcc", "vcc", "0", VCC_RISE, corner_values["vcc"]),
        lane.ramp("ref", "vcc", "iref", IREF_RISE, 100e-6, kind="i"),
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


def deck(corner_values, vdd, taps, hbts, blocks_body, blocks):
    parts = [
        f"* lane power-up at {corner_values['name']}, reference before vcc, vdd at {vdd} V",
        f".include {lane.ROOT / 'benches' / 'models' / 'channel.spice'}",
        f".include {lane.ROOT / 'benches' / 'models' / 'tx.spice'}",
        f".include {corner_values['header']}",
        ".include cells.spice",
        *supplies(corner_values, vdd),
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
        *netlist.vce_lines(hbts, 0.0),
        ".endc",
        ".end",
    ]
    return "\n".join(parts) + "\n"



# MEASUREMENTS

def helper(data, start=0.0):
    """Peak collector current (A) and peak power (W) of the beta helper, and its current at the end.

    Its collector current is the drop across its collector resistor over that resistor's value,
    read from the twin that carries PROBE_CURRENT; its power is that current times its Vce.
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


def main(argv=None):
    argparse.ArgumentParser(prog="powerup").parse_args(argv)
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
        started = {}
        for case, vdd in VDD_CASES.items():
            sub = folder / case
            sub.mkdir(exist_ok=True)
            spice.spiceinit(sub)
            (sub / "cells.spice").write_text(cells)
            case_values = dict(values, vdd=vdd)
            spice.run(tap_deck(found, case_values), sub, "tap")
            taps = lane.taps_from(sub / "tap.txt", TAP_RUN)
            started[case] = spice.start(deck(case_values, vdd, taps, hbts, split, names), sub, "powerup")
        figures, lines = {}, []
        for case, run in started.items():
            log = spice.finish(run)
            data = spice.read_columns(folder / case / "powerup.txt")
            peak, watts, final = helper(data)
            vce, device = netlist.largest_vce(log, len(hbts))
            figures[f"bh_peak_ma_{case}"] = 1e3 * peak
            figures[f"bh_peak_mw_{case}"] = 1e3 * watts
            figures[f"bh_final_ma_{case}"] = 1e3 * final
            figures[f"vbn_final_v_{case}"] = float(data["v(vbn)"][-1])
            figures[f"hbt_vce_max_v_{case}"] = vce
            lines.append(f"hbt_vce_max_device_{case}: {device}")
            if VDD_CASES[case] == 0.0:
                currents = block_currents(data, names, VCC_RISE[1])
                figures[f"junctions_over_100ua_{case}"] = len(currents)
                for name, (peak_current, last) in sorted(currents.items()):
                    lines.append(f"vdd_current_{case}: {name} peak {1e6 * peak_current:.1f} uA, final {1e6 * last:.1f} uA")
        figures["bh_peak_ma"] = max(figures[f"bh_peak_ma_{case}"] for case in VDD_CASES)
        figures["hbt_vce_ramp_max_v"] = max(figures[f"hbt_vce_max_v_{case}"] for case in VDD_CASES)
    except (lane.LaneError, spice.SpiceError, netlist.NetlistError) as error:
        print(f"powerup: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for line in lines:
        print(line)
    return 0


def tap_deck(found, corner_values):
    """lane.tap_deck with this bench's supplies in place of the lane's."""
    text = lane.tap_deck(found, corner_values)
    standard = "\n".join(lane.supplies(corner_values))
    if standard not in text:
        raise lane.LaneError("the tap deck's supplies are not where expected")
    return text.replace(standard, "\n".join(supplies(corner_values, corner_values["vdd"])))


if __name__ == "__main__":
    sys.exit(main())
