Power bench clocked by the converter
===================================

What failed
-----------

``benches/des8_energy.sp`` was given the lane's clock path in place of its ideal clock: the
ck2 stage of ``dmx2`` (driven by an ideal 2 GHz level-A clock), ``c2c`` on supplies of its
own, the lane's 45 fF load and the ``div8`` clock pin, with ``bias`` for ``vbn``. At tt no
operating point was found. Dynamic gmin, true gmin, source stepping and the transient
operating point all failed, with "The temperature limiting function received NaN" in the
log.

Cause
-----

The ideal-clock deck already needs source stepping, because gmin stepping fails on the
divider and the 1:8s with their clock at rest. Source stepping now fails too, once HBTs
with self-heating share the deck. Runs on parts of the deck (tt, operating point only):

===============================================================  ==========================
Deck                                                             Result
===============================================================  ==========================
``bias``, ck2 stage and ``c2c``                                  converges, no NaN
the same with ``div8`` and its start-state ``.ic``               fails
the same without the ``.ic``, or with ``.nodeset`` in its place  fails
the same with ``option rshunt=1e12``, ``noopiter`` or KLU        fails (KLU: NaN)
the same with nodesets on every ``div8`` node (count 5 levels)   converges
the whole deck with those nodesets                               fails
the whole deck with nodesets on ``bias``'s internal nodes too    no result in 5 minutes
the whole deck from zero ``vcc`` and reference (``uic``)         stops at the first step
                                                                 in ``bias`` (XQref)
===============================================================  ==========================

Status
------

Not fixed. ``des8_energy`` still runs on the ideal clock, so ``power_mw`` keeps its
meaning for the lane. The next attempt is the lane's own method, one transient from zero
supplies in its supply order (vdd, then vcc, then the reference) with the clock held until
the bias is up, or nodesets for the 1:8s as well as the divider.
