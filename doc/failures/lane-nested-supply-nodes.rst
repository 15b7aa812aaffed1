Lane operating point with nested supplies
=========================================

What failed
-----------

The whole lane, instantiated as one ``rx_lane`` subcircuit, never reached an operating point.
Newton, gmin stepping, source stepping and the transient operating point all failed, and one
run that did converge showed every vcc-domain node near 0.27 V while the vcc source carried only
the 100 uA reference.

Cause
-----

The corner header defines the parameters ``vdd`` and ``vcc``. Where a cell's ``vdd`` or
``vcc`` pin sits three subcircuits deep (lane, block, inner cell or device), ngspice rewrites the
node as ``{vdd}`` or ``{vcc}``, a new node of its own with no source on it. ``listing expand``
shows 571 such nodes in the nested lane and none once the blocks sit at the top level. Each block
bench instantiates its cell at the top level, so none of them met it.

Fix
---

The lane bench writes the body of ``rx_lane`` into its deck at the top level, with the code pins
tied to vdd or vss, instead of instantiating it. ``rx_lane.spice`` stays the lane's netlist.
