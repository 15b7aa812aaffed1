Interpolator: boundary shift at ss_hot
======================================

What failed
    With vmid 0.19 V under vcc and the unit switch line swinging 0.45 V, inverting the
    deselected Q input at codes 0 and 32 moved the output phase by 0.19 degree at tt, against
    0.001 degree for a deselected I input. At ss_hot the worst boundary moved by 1.05 degrees,
    over the 1 degree limit.

Cause
    With w low the Q dump cascode's base (the switch line, near vcc) sat only 0.18 V above the
    Q output cascode's base (vmid), so about 0.1 % of the deselected Q current at tt, and 0.5 %
    at 105 C, still reached the sum node. The I side had 0.26 V and leaked far less.

Fix
    A second cut with vmid 0.3 V under vcc and a 0.56 V swing balanced the margins at tt, and
    then inverting the deselected I input at codes 16 and 48 moved the phase by 1.57 degrees at
    ss_hot: vmid is a drop across an rppd and grows 20 % at ss_hot, while the switch line's low
    level is a resistor ratio, so the I margin fell to 0.19 V. vmid now sits 0.35 V under vcc and
    the line swings 0.7 V. The clock bench finds at least 0.22 V at every corner, the least with
    w high at ss_hot, where the pi bench gives a boundary shift of 0.20 degree.
