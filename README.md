alster-lane
===========

alster-lane is the receiver slice of a 32 Gb/s accelerator-to-accelerator link: a 16 GBd PAM4
lane in IHP SG13G2, from the pad to sixteen data and two error streams at 2 Gb/s and on to a
256-bit word at 125 MHz. It is built as product IP: hand-sized HBT current-mode circuits for the
data and clock path, CMOS 1:8 deserialisers, the calibration, CDR and register logic in
SystemVerilog (`doc/logic.rst`), a C++ link model of channel and receiver (`doc/model.rst`)
that closes the logic's loops in Verilator, and (still to come) an IBIS file and an AMI library
checked against the transistors.

Block diagram
-------------

```
            ck0 ck90 ck180 ck270 (8 GHz, from the PLL)
                      |
                    qbuf --> pi_core (16 type II units, replica bias) --> clkbuf
                                                                          |  ckp/ckn      cdp/cdn
 pad --> pad_esd --> term --> ctle1 --> ctle2 ---- bank A --> 4 slicers --+--> gray --> dmx1 --> dmx2 --> 19 c2c --> 18 des8
 (rxp, rxn)         (trim)    (eq0..2)   |                     (thdac)    |     ^        ^        ^                    ^
                                         +-- bank B --> 4 slicers --------+     |        |        |                    |
                                                                               cmldiv 8->4 GHz, 4->2 GHz           div8 (shared)
 bias (100 uA reference) --> vbn to every tail; dacbias --> slicer DACs
```

Bank A samples on the rising edge of the interpolator clock and bank B on its falling edge.
Each bank has three data slicers (thresholds t1 < t2 < t3) and one error slicer at the outer
level. The Gray decoder forms MSB = t2 and LSB = t1 xor t3. `doc/blocks.rst` gives the levels,
ports and timing that the blocks share.

Results
-------

Every transistor figure below comes from the schematic with estimated wire loads; nothing is
extracted from a layout yet. The model rows come from the C++ model on parameters that the
characterisation takes from the schematic at the same corner, and the logic rows from the
RTL in Verilator around the model on the characterised tt set. The run is named as
`bench` at its corner; `signoff run signoff/rx.toml` repeats all rows of the specification.
The lane figures come from `signoff sim signoff/rx.toml lane --corner C` on the whole
transistor lane, pad to the eighteen CMOS streams, at the codes of `benches/lane/codes.toml`
(each corner's own, found by hand as that file says).

| Row | Figure | Limit | Result | Run | State |
|---|---|---|---|---|---|
| prbs_typical | lane.symbol_errors | 0 | 0 in 135 PRBS7 symbols | lane, tt | met |
| prbs | lane.symbol_errors | 0 | 0 / 0 / 0 / 0 at the hand-found codes of benches/lane/codes.toml | lane, tt / ss_hot / ss_cold / ff_cold | open: the row asks for the codes that the logic finds, and at those codes the lane fails at ss_hot, ss_cold and ff_cold (lane_codes) |
| prbs_symbols | lane.symbols_checked | at least 127 | 135 / 140 / 140 / 140 | lane, tt / ss_hot / ss_cold / ff_cold | met |
| eye_height | lane.eye_height_mv | at least 40 mV | 77.2 / 82.5 mV | lane, ss_hot / ss_cold | met |
| eye_width | lane.eye_width_ui | at least 0.35 UI | 0.578 / 0.578 UI | lane, ss_hot / ss_cold | met |
| energy | lane.energy_pj_per_bit | at most 10 pJ/bit | 7.38 pJ/bit (223.4 mW lane, 12.9 mW 1:8s) | lane with des8_energy, tt | met |
| return_loss | rl.sdd11_db | at most -10 dB | -13.87 / -12.99 / -13.31 / -14.73 dB | rl, tt / ss_hot / ss_cold / ff_cold | met |
| ctle_peaking_low | ctle.peaking_min_db | at most 2 dB | -0.28 / 0.19 dB | ctle with the slicer load at threshold code 0, ss_hot / ss_cold | met |
| ctle_peaking_high | ctle.peaking_max_db | at least 8 dB | 10.10 / 10.43 dB | ctle with the slicer load at threshold code 0, ss_hot / ss_cold | met |
| ctle_noise | ctle.noise_rms_mv | at most 1.5 mV | 0.83 / 0.92 / 0.82 / 0.77 mV | ctle with the slicer load at threshold code 0, tt / ss_hot / ss_cold / ff_cold | met |
| demux8_errors, demux8_bits | demux8.bit_errors, demux8.bits_checked | 0, at least 256 | 0 errors in 320 bits at every corner | demux8, tt / ss_hot / ss_cold / ff_cold | met |
| pi_monotonic | pi.nonmonotonic_steps | 0 | 0 at every corner | pi, four corners | met |
| pi_inl | pi.inl_deg | at most 14 deg | 2.31 / 2.87 / 2.61 / 4.08 deg | pi, tt / ss_hot / ss_cold / ff_cold | met |
| pi_swing | pi.swing_error_pct | at most 10 % | 3.9 / 5.6 / 1.8 / 5.7 % | pi, tt / ss_hot / ss_cold / ff_cold | met |
| pi_boundary | pi.boundary_shift_deg | at most 1 deg | 0.015 / 0.195 / 0.017 / 0.005 deg | pi, tt / ss_hot / ss_cold / ff_cold | met |
| gray_decode (project row) | gray.wrong_outputs | 0 | 0 at every corner | gray, four corners | met |
| hbt_vce (project row) | lane.hbt_vce_max_v | at most 1.6 V | 1.45 / 1.34 / 1.36 / 1.58 V | lane, tt / ss_hot / ss_cold / ff_cold | met (clkbuf XQpt at ff_cold) |
| helper_current (project row) | powerup.bh_peak_ma | at most 2 mA | 0.964 / 1.089 mA | powerup, the larger of vdd at 0 and 1.14 V, ss_cold / ff_cold | met |
| refoff_vce (project row) | powerup.hbt_vce_refoff_v | at most 1.6 V | 1.672 / 1.618 V | powerup, reference off, ss_cold / ff_cold | open: pi_core XQlt at the end of the ramp (ss_cold), clkbuf XQpt with the clocks running (ff_cold) |
| model_ser | model.ser_log10 | at most -12 | -12.40 / -18.98 | model, ss_hot / ss_cold, characterised parameters | met (estimate with 1.5 mV rms noise and 0.01 UI rms jitter) |
| model_margin | model.timing_margin_ui | at least 0.1 UI | 0 / 0.024 UI | model, ss_hot / ss_cold | open: lock point 0.25 and 0.18 UI from the eye centre, residual ISI 0.12; no lock at code 4 at ss_hot |
| model_jitter, model_noise | model.jitter_rms_ui, model.noise_rms_mv | at least 0.01 UI, 1.5 mV | 0.01 UI, 1.5 mV | model, ss_hot / ss_cold | met |
| sj_tolerance (stretch) | model.sj_tolerance_ui | at least 0.3 UI | 0 / 0.02 UI | model, ss_hot / ss_cold | not met, gates nothing |
| logic_failures | logic.failures | 0 | 1 (dac_gain: b3 2.30 mV against 2 mV) | logic, on the characterised tt set | open |
| logic_cases, logic_reset | logic.cases, logic.unknown_outputs | at least 6, 0 | 12 cases, 0 unknown of 442 output bits | logic and its Icarus reset test | met |

`signoff/pending` lists every row that is not met yet, with its reason and best figure, and
every row, cell and fault of the specification that is not built.

Commands
--------

The typical lane on its own:

    make lane

The tests:

    make test

The link model and its own C++ tests (both also run by `make test`):

    make model
    make model-test

`build/model/model figures --params DIR` trains the model on a parameter folder and prints its
statistical figures, which is what the `model` bench does after characterising the corner.

The link model's parameters at one corner (pulse responses, sampling instants and slicer
steps, `doc/characterisation.rst`), 17 to 19 CPU-minutes in nine parallel decks:

    signoff sim signoff/rx.toml characterise --corner tt --out build/sim/char-tt

`make model-tt` trims the tt set into `tests/cases/model-tt/` for the logic bench.

The logic: `make synth` (Yosys, every module, no latch), `make rtl-test` (the unit
testbenches), `make logic-reset` (the Icarus reset test) and, around the model,

    signoff sim signoff/rx.toml logic --corner tt --out build/sim/logic

which runs the Verilator bench's twelve cases on `tests/cases/model-tt/` (`doc/logic.rst`).

`make signoff` runs `signoff run signoff/rx.toml`, which simulates every row at the four
corners (tt, ss_hot, ss_cold, ff_cold). The whole of `.ci/run` took 28.3 and 28.8 minutes in two runs on a clean
sibling clone on 8 cores with an empty HOME and nothing else running, with the logic and model
benches and both faults. Its critical path is one corner's lane (24.1 simulated ns, 640 to 800
CPU-s a corner, the four in parallel) and then the `powerup` bench (three decks of the whole
lane at each of ss_cold and ff_cold, 382 to 428 CPU-s each, run at once). The `model` bench
at ss_hot and ss_cold (556 and 635 CPU-s of characterisation in nine parallel decks, then 6 to
7 CPU-s of model) and the `logic` bench run beside the lanes, and the build and tests take
about 2 minutes. The runs add up to about 200 CPU-minutes (lane about 48, powerup about 40, rl
about 24, model about 20, pi about 20, demux8 about 16, ctle 5, thdac 3, logic and the faults
about 4). A later clean-clone run with the same lane
took 70.8 minutes on 8 cores with nothing else running, because each corner's lane took 1560
to 1945 CPU-s, about 2.4 times the CPU time above, and the cause was not traced. The run after
the calibration case took 31 minutes on 8 cores with nothing else running, its lanes 685 to
880 CPU-s a corner. With the `cal` steering in ctle1, the transient `ctle` and `rl` benches and
the characterisation's power-up pulse decks, two clean-clone runs took 53 and 51.4 minutes on
8 cores with nothing else running; the second used 354 CPU-minutes (GNU time over the whole
run), so on 2 cores CI would take at least 177 minutes, over the 120 allowed. The sum of about
200 CPU-minutes above was added up from single benches, not measured over a run, and is
below what that run used. No run on 2
cores has been made (`ci_time` in `signoff/pending`). `make startup` runs the clock and dacbias benches, which time
the start-up of the interpolator loop and of the DAC gate lines, at the four corners.

Tools
-----

The project needs ngspice 45 with the IHP SG13G2 kit (0.3.0) under `$PDK_ROOT`, Python 3 with
`venv`, GNU make, g++ with C++17 for the link model, Verilator 5 and Icarus Verilog for the
logic benches, Yosys with read_slang built in for the logic's synthesis check, and `signoff`, the sign-off tool of this
workplace. `signoff` judges the rows of `signoff/rx.limits.toml`, the specification's locked
limits; only a run that ends in `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN`
has all its failures on the pending list. `.ci/run` installs what is missing, runs the tests and
runs `signoff` on every configuration in `signoff/`.

State of the transistor lane
----------------------------

Every block of the data and clock path exists as first-cut transistors with a bench of its
own, whose figures are in the block's note under `doc/`, and the lane bench
(`benches/lane/`, `python/alster/lane.py`) wires them from the pads to the eighteen CMOS
streams. It powers the lane up from zero supplies and carries PRBS7 data in one transient
(KLU, 2 ps maximum step; `doc/failures/lane-operating-point.rst`): vdd, then vcc, then the
reference current, the clocks toggling from 6 ns and the first symbol leaving the transmitter
at 12 ns, when the DAC gate line is within about 2 % (the threshold-current row below); it
runs 24.1 ns.

The `powerup` bench (`python/alster/powerup.py`) runs the same lane in three 15 ns decks at
ss_cold and ff_cold: with the reference on from t = 0 and vcc ramped under it over 10 ns, once
with vdd at 0 and once at 1.14 V, and with vcc up and the reference held off, which the bias
cell's standby bias carries (`doc/failures/bias-reference-off.rst`). It prints the beta
helper's peak current, vbn, the largest HBT Vce of the ramp and of the reference-off state, and
every block that draws more than 100 uA from vdd while vdd is held at 0 (`doc/blocks.rst`,
Power-up).

| Figure (lane, schematic) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| codes: CTLE / interpolator / data and error thresholds | 5 / 25 / 43, 54 | 4 / 23 / 38, 47 | 4 / 27 / 38, 47 | 5 / 23 / 42, 53 |
| symbol errors / symbols compared | 0 / 135 | 0 / 140 | 0 / 140 | 0 / 140 |
| error streams' symbol phases (designed 5, 4) | 5, 4 | 5, 4 | 5, 4 | 5, 4 |
| eye height at the slicer inputs (mV) | 74.7 | 77.2 | 82.5 | 67.7 |
| eye width (UI) | 0.609 | 0.578 | 0.578 | 0.609 |
| outer level at the slicer inputs (mV) | 129.4 | 140.1 | 151.1 | 126.6 |
| qbuf centre tap at the launch (V) | 1.500 | 1.405 | 1.298 | 1.612 |
| interpolator / slicer clock swing (V) | 0.314 / 0.291 | 0.319 / 0.306 | 0.327 / 0.316 | 0.306 / 0.256 |
| vbdac at the launch (V) | 0.911 | 0.920 | 0.966 | 0.877 |
| error slicer's threshold current at the first compared symbol (%) | -1.18 | -0.76 | -0.54 | -0.65 |
| largest HBT Vce from the launch on (V) | 1.45 | 1.34 | 1.36 | 1.58 |
| lane power + 1:8s (mW) | 223.4 + 12.9 | 209.4 + 11.2 | 209.0 + 11.2 | 236.6 + 14.6 |
| energy (pJ/bit) | 7.38 | 6.90 | 6.88 | 7.85 |
| cost (CPU-s a simulated bit) | 1.00 | 0.96 | 1.17 | 1.18 |

The threshold current at the first symbol is low by up to 1.2 %, because vbdac still rises
slowly between 14 and 24 ns (lane, tt). The eye at ss_hot and ss_cold is narrower at
CTLE code 4 (0.578 UI at both) than at code 5 (0.656 UI in runs before the `cal` steering),
and taller (77.2 and 82.5 mV against 68.3 and 74.9 mV); code 4 is the one with the least
residual ISI there. The lane figures are from the circuit with the `cal` steering in ctle1, and
the plot below from a run before it.

![Eye at the slicer inputs, tt](doc/plots/lane_eye_tt.png)

`make lane-eye` writes that plot from a lane run at tt (`LANE_RUN=` names a finished run's
folder; otherwise it runs the lane). The plot above is from the tt run of the table.

On ideal blocks (`make lane-behavioural`, about 20 s) the same bench carried its 140 PRBS7
symbols with no symbol error, which checks its stimulus, channel and stream plan. With its
CTLE zero at 2.9 GHz (a 7.4 dB boost against the 7.38 dB that the channel with both dies
loses at 8 GHz) its eye at the ideal slicer inputs is 81.7 mV high and 0.64 UI wide, and both
error streams land on their designed symbol phases.

Codes of the transistor lane
----------------------------

Until the calibration and CDR logic trains the lane on the model, the lane runs at fixed codes
held in `benches/lane/codes.toml`, one section a corner, which says how each was found: the
termination trim from `rl` at the corner; the CTLE code with the least residual ISI in the
corner's pulse responses through the lane's channel (`pulse`); the interpolator code whose
sampling instant (`sampling`, path delay 59.8, 71.1, 64.1 and 52.8 ps near codes 16 to 32)
falls on the eye centre that the lane measures at the slicer inputs; the thresholds at two
thirds and, for the error slicers, five sixths of the outer level that the lane measures, in
DAC steps of 1.993 mV (`slicer`). At ss_hot and ss_cold those rules gave symbol errors or too
few ones for an error stream's phase, where the sampling bench's rising and falling steps
differ by 10 to 12 ps, so both slow corners run at their earlier interpolator codes and
thresholds. None of these codes is trained, and `signoff/pending` says so.

Faults
------

`tests/faults/` holds planted circuit faults, each a patch that `signoff run` applies to a copy
of the project. `gray_t3_inverted.patch` wires the Gray decoder's t3 pair inverted; the gray
bench's `gray_decode` row (a row of the project's own) catches it.

Layout of the repository
------------------------

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, sizes explained beside the devices |
| `benches/` | ngspice decks, one a block, and the lane bench in `benches/lane/` |
| `benches/models/` | the bench-side channel and transmitter |
| `model/` | the C++ link model: parameter reader, time-domain receiver, training, statistical eye |
| `rtl/` | the receiver logic in SystemVerilog, one module a file |
| `benches/logic/` | the Verilator logic bench around the model, the Icarus reset test and the RTL unit benches |
| `flow/` | the logic's Yosys synthesis check |
| `benches/include/` | the front end, slicer load and link that the front-end benches share |
| `python/alster/` | stimulus, channel check, the measurements of the lane, power-up and pulse benches, and the model's eye on given symbols |
| `tests/` | tests of the measurement code and of the model; `tests/cases/` holds their inputs |
| `doc/` | design notes per block, the design review and `doc/failures/`, one note a design failure |
| `signoff/` | the configuration, the locked limits and the pending list |
