alster-lane
===========

alster-lane is the receiver slice of a 32 Gb/s accelerator-to-accelerator link: a 16 GBd PAM4
lane in IHP SG13G2, from the pad to sixteen data and two error streams at 2 Gb/s and on to a
256-bit word at 125 MHz. It is built as product IP: hand-sized HBT current-mode circuits for the
data and clock path, CMOS 1:8 deserialisers, and (still to come) the calibration and CDR logic,
a C++ link model, an IBIS file and an AMI library checked against the transistors.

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

Every figure below comes from the schematic with estimated wire loads; nothing is extracted
from a layout yet, and no figure comes from the model, which is not built. The run is named as
`bench` at its corner; `signoff run signoff/rx.toml` repeats all rows of the specification.

| Row | Figure | Limit | Result | Run | State |
|---|---|---|---|---|---|
| prbs_typical | lane.symbol_errors | 0 | not measured | lane, tt | open: the lane stops in its power-up run |
| prbs_symbols | lane.symbols_checked | at least 127 | not measured | lane, four corners | open |
| energy | lane.energy_pj_per_bit | at most 10 pJ/bit | not measured; the 1:8s and their divider draw 12.8 mW at tt | lane, des8_energy, tt | open |
| return_loss | rl.sdd11_db | at most -10 dB | -13.7 / -12.8 / -13.1 / -14.5 dB | rl, tt / ss_hot / ss_cold / ff_cold | met |
| ctle_peaking_low | ctle.peaking_min_db | at most 2 dB | 0.54 / 0.43 dB | ctle, ss_hot / ss_cold | met |
| ctle_peaking_high | ctle.peaking_max_db | at least 8 dB | 9.57 / 9.98 dB | ctle, ss_hot / ss_cold | met |
| ctle_noise | ctle.noise_rms_mv | at most 1.5 mV | 0.79 / 0.85 / 0.77 / 0.74 mV | ctle, tt / ss_hot / ss_cold / ff_cold | met |
| demux8_errors, demux8_bits | demux8.bit_errors, demux8.bits_checked | 0, at least 256 | 0 errors in 320 bits at every corner | demux8, tt / ss_hot / ss_cold / ff_cold | met |
| pi_monotonic | pi.nonmonotonic_steps | 0 | 0 at every corner | pi, four corners | met |
| pi_inl | pi.inl_deg | at most 14 deg | 2.35 to 3.86 deg (worst ff_cold) | pi, four corners | met |
| pi_swing | pi.swing_error_pct | at most 10 % | 2.6 to 5.2 % (worst ss_hot) | pi, four corners | met |
| pi_boundary | pi.boundary_shift_deg | at most 1 deg | 0.005 to 0.198 deg (worst ss_hot) | pi, four corners | met |

`signoff/pending` lists every row that is not met yet, with its reason and best figure, and
every row, cell and fault of the specification that is not built.

Commands
--------

The typical lane on its own:

    make lane

The tests:

    make test

`make signoff` runs `signoff run signoff/rx.toml`, which simulates every row at the four
corners (tt, ss_hot, ss_cold, ff_cold).

Tools
-----

The project needs ngspice 45 with the IHP SG13G2 kit (0.3.0) under `$PDK_ROOT`, Python 3 with
`venv`, GNU make, and `signoff`, the sign-off tool of this workplace. `signoff` judges the rows
of `signoff/rx.limits.toml`, the specification's locked limits; only a run that ends in
`SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has all its failures on the
pending list. `.ci/run` installs what is missing, runs the tests and runs `signoff` on every
configuration in `signoff/`.

State of the transistor lane
----------------------------

Every block of the data and clock path exists as first-cut transistors with a bench of its
own, whose figures are in the block's note under `doc/`, and the lane bench
(`benches/lane/`) wires them from the pads to the eighteen CMOS streams. The whole lane does not simulate yet: its power-up run stops with a NaN in ngspice
at 3.46 ns at tt, so the lane prints no symbol errors, eye or energy, and its rows stay in
`signoff/pending`. `doc/failures/lane-operating-point.rst` lists what was tried. On ideal blocks
(`make lane-behavioural`) the same bench carries 200 PRBS7 symbols with no symbol error, which
checks its stimulus, channel and stream plan; the error streams of the ideal lane do not yet
land on their designed symbol phase.

Codes of the transistor lane
----------------------------

Until the calibration and CDR logic trains the lane on the model, the lane runs at fixed codes
held in `benches/lane/codes.toml`, which says how each was found: the termination trim and
CTLE code from the front-end runs, and the slicer thresholds from the outer level that the
`fe` bench measures at the slicer inputs (2 mV a DAC step). The interpolator code is to come
from the slicer's sampling instant, which the `sampling` bench measures through qbuf,
pi_core, clkbuf and one slicer (60.4 ps after the ck0 crossing at code 0 and 1.953 ps a
code at tt, schematic), and from the eye centre at the slicer inputs, which only the lane
can measure; code 0 stands in until the lane runs. None of these codes is trained, and
`signoff/pending` says so.

Layout of the repository
------------------------

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, sizes explained beside the devices |
| `benches/` | ngspice decks, one a block, and the lane bench in `benches/lane/` |
| `benches/models/` | the bench-side channel and transmitter |
| `python/alster/` | stimulus, channel check and the lane's measurements |
| `tests/` | tests of the measurement code; `tests/cases/` holds their inputs |
| `doc/` | design notes per block, the design review and `doc/failures/`, one note a design failure |
| `signoff/` | the configuration, the locked limits and the pending list |
