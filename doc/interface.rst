Logic interface
===============

The logic meets the analog lane at two places: the 144 bits that the eighteen CMOS 1:8s deliver
on every 250 MHz word, and the static codes that set the termination, the CTLE, the interpolator
and the sixteen slicer DACs. The RTL (``rtl/``), the C++ model (``model/``) and the lane bench
(``python/alster/lane.py``) use the numbering below, and a change to it must be made in all
three.

Word from the 1:8s
------------------

Every stream passes one ``des8``. All eighteen load on one strobe, so their words stay in step,
and the logic captures the 144 bits on the rising edge of ``clk250``, half a word period after
they change (``doc/cmos.rst``). Bit ``din[8*s + j]`` is bit ``q<j>`` of stream ``s``, with ``q0``
the oldest.

=======  =============  ====  ======  =================================
Stream   Lane net       Bank  Bit     Symbol of ``q<j>`` in the word
=======  =============  ====  ======  =================================
0 .. 7   s0 .. s7       B, A  MSB     8 j + s
8 .. 15  s8 .. s15      B, A  LSB     8 j + s - 8
16       e0 (a_err)     A     error   8 j + 5
17       e1 (b_err)     B     error   8 j + 4
=======  =============  ====  ======  =================================

A word carries 64 symbols, so 128 data bits and 16 error bits. Even phases (streams 0, 2, 4, 6
and 8, 10, 12, 14) come from bank B and odd phases from bank A. The symbol numbers are counted
from the word's first symbol. Which transmitted symbol that is depends on the divider start
states (one of four odd positions mod 8, ``doc/cml.rst``, Stream plan), and the aligner finds it
once after CDR lock.

The Gray decoder gives MSB = t2 and LSB = t1 xor t3 for the thermometer bits of the three data
slicers of a bank, t1 having the lowest threshold. The error slicer's bit is 1 when the input
is above its threshold.

Codes to the lane
-----------------

All codes are static while the lane runs and change only on the word clock. Signed codes are
sent as a magnitude and a sign pin, which is high for a positive code and low for a negative
one. A code of 0 turns every unit off and is sent with its sign low.

=============  =====  ===========  =========================  ================================
Code           Bits   Range        Lane pins                  Effect
=============  =====  ===========  =========================  ================================
trim           4      0 .. 15      t0 .. t3                   termination, 2.5 % a step
cal            1      0, 1         cal                        CTLE1 input pair off, tails even
ctle           3      0 .. 7       eq0 .. eq2                 CTLE peaking, code 0 the least
pi             6      0 .. 63      w0 .. w15, qi, qq          sampling phase, 1.95 ps a step
threshold[k]   8      -127 .. 127  <k>_th0 .. th6, <k>_ths    2 mV a step (1.993 mV at tt)
offset[k]      7      -63 .. 63    <k>_of0 .. of5, <k>_ofs    0.5 mV a step, adds to threshold
=============  =====  ===========  =========================  ================================

The slicers are k = 0 .. 7 in the order a1, a2, a3, ae, b1, b2, b3, be. A positive code raises
the threshold: the slicer reads 1 when the input exceeds 2 mV x threshold + 0.5 mV x offset
less its own offset. The interpolator code splits into a quadrant q = pi / 16 and a step
n = pi mod 16. Units w0 .. w(m-1) are on, with m = n in quadrants 0 and 2 and m = 16 - n in
quadrants 1 and 3; qi is 1 in quadrants 1 and 2 and qq in quadrants 2 and 3. A larger code
samples later, and code 63 is one step before code 0 of the next clock period.

Model interface
---------------

The model stands in for the analog lane in the logic bench. Once a word it takes the codes above
and returns the 144 bits of the next word, from the channel and front-end pulse response at the
CTLE code, each slicer's threshold, offset and DAC gain, and the sampling instant of the
interpolator code at the corner.

``model/receiver.hpp`` declares it. ``Receiver::next_word`` takes the codes and returns the next
word's 144 bits, sampled with those codes. The lane hands each word to the logic one word after
its symbols were sampled, and the logic bench adds that register, so the loop latency that the
RTL states includes it. ``Conditions`` holds what a bench case varies around the characterised
lane: noise, random and sinusoidal jitter, a phase drift, the front-end gain, and each slicer's
offset and DAC gain. With ``cal`` set the model passes the share ``cal_share`` of the input to
the slicers, 0 unless a case sets it. The transistor front end passes at most 2.47 % with
``cal`` set (``doc/frontend.rst``).

Model parameters
----------------

The characterisation at a corner writes the model's parameters into one folder, and the model
reads nothing else from the corner. Times run from the transmitter's launch of a symbol, which
the lane and the pulse bench place on a rising crossing of ck0, so the pulse responses and the
sampling instants share one origin.

=====================  ==========================================  ===========================
File                   Columns                                     Content
=====================  ==========================================  ===========================
``pulse_c<N>.txt``     ``time_s bank_a_v bank_b_v``                response at the slicer
                                                                   inputs (differential) to one
                                                                   symbol at +3 from a zero
                                                                   baseline, CTLE code N, on a
                                                                   1 ps grid from the launch
``sampling.txt``       ``code instant_s``                          bank A's sampling instant
                                                                   after a rising ck0 crossing,
                                                                   modulo 125 ps; bank B's is
                                                                   62.5 ps later
``slicers.txt``        ``slicer offset_v threshold_step_v          each slicer's input offset
                       trim_step_v``                               at codes 0 and its DAC and
                                                                   trim steps
``corner.txt``         ``name value``                              corner name, trim code and
                                                                   what else the model needs
=====================  ==========================================  ===========================

The pulse files hold every CTLE code that was characterised, and the model trains over those.
The sampling table holds at least codes 0, 16, 32 and 48, and the model interpolates between
them. Each file begins with its column names on one line, and a file with a missing column, a
non-rising time axis or a value that is not finite is an error.
