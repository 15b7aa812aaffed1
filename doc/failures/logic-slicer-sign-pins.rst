Slicer sign pins driven the wrong way
=====================================

What failed
-----------

rx_logic drove each slicer's ``ths`` and ``ofs`` pin high for a negative code, where the slicer
raises its threshold when the pin is high (``doc/slicer.rst``). A host override of +43 and +10
on a1 set the pins to -43 and -10 as the slicer reads them, -90.2 mV instead of +90.0 mV. With
the logic bench reading the pins as the slicer does, ``bring_up`` on the characterised tt set
stopped in FAULT with OFFSET_RANGE (fault 5) after 5746 words, because every trim search moved
away from its null, and 10 of 11 cases failed with 15 failures in all (logic bench on the model).

Cause
-----

``rx_logic.sv`` took the two's-complement sign bit of each code as the sign pin. The logic
bench decoded the pins with the same convention (``signed_code``), and its unit test asserted
it, while the lane bench maps its codes to pins the slicer's way. No bench joined the RTL's
pins to the slicer.

Fix
---

The sign pin is now high for a positive code and low for a negative code or 0, in the RTL,
in the logic bench's pin decoding and in its unit test. The ``slicer_override`` case of the
logic bench writes +43 and +10 on a1 and -43 and -10 on b1 and checks the threshold that the
model's slicer takes from the pins. ``rx_logic_tb`` checks the pins of a positive, a negative
and a zero override, and ``tests/test_lane.py`` the lane bench's mapping. After the fix the
logic bench gives 1 failure in 11 cases, the ``dac_gain`` miss that it gave before.
