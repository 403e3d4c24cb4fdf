.. ---------------------------------------------------------------------------
.. ptat_helper_loops.rst    helper loops of the base lines without margin
.. ---------------------------------------------------------------------------

Base line helper loops without phase margin
===========================================

Each npn base line of the reference (vbn0 for the PTAT side, vbnq for the
flat side) is held by a loop. Two P units feed eight N units through a
cascode, and a follower from their collector node (n0_c, nq_c) drives the
base line with its diode loads. The loops bench measured these loops for the
first time in the macro, and both crossed 1 near 1.1 to 1.3 GHz with no
margin.

1. Cause
--------

The collector node carried only about 35 fF, so the loop's dominant pole sat
near 14 MHz with a DC loop gain of 260. The base line behind the follower is
loaded by every damping sink of the core, and with the cascode node it added
two poles between 0.3 and 1 GHz, below the crossover.

2. Attempts
-----------

The following table gives the phase margin from ``signoff sim
signoff/gyrologfilter.toml loops --corner tt`` on the schematic. The landed
figure comes from the same bench with the landed gyro_ptat swapped in.

==================================  ==============  ==============
Circuit                             helper0 (vbn0)  helperq (vbnq)
==================================  ==============  ==============
landed reference                    -19.9 deg       not run
with the crossing repair            -15.9 deg       -2.9 deg
1 pF from the node to vss           84.2 deg        85.6 deg
1 pF from the node to the           104.4 deg       120.4 deg
follower's collector
==================================  ==============  ==============

The capacitor to vss crossed at 55 MHz, but it delayed the base lines at
wake. The wake bench at ss_cold and vcm_in 1.35 V then gave 211 ns and put
the helper followers at 1.89 V (xq_qf) and 1.82 V (xq_nf) collector-emitter,
because their collectors rose with the cascode gate lines while their bases
still charged from two P units.

3. Fix
------

A cap_cmim of 26 by 26 um (about 1 pF) sits between each collector node and
the follower's own collector (n0_h, nq_h), which the follower's cascode holds
at a low impedance. For the loop it acts as the dominant capacitor, with a
zero near 80 MHz from the cascode's 1/gm. At wake it lifts the base with the
collector, so the follower turns on at once. With it the wake bench at
ss_cold and vcm_in 1.35 V gave 103 ns and 1.456 V largest VCE, against
104 ns and 1.46 V before. The loop gain stays near 3 from 0.1 to 3 GHz and
crosses 1 at 2.5 GHz (helperq) and 13 GHz (helper0) with its phase near
-60 to -75 degrees, which holds at every corner (the loops bench prints
pm_helper0_deg and pm_helperq_deg).

Before this fix the tone bench saw the helper0 loop ring on vbn0 at 580 to
800 MHz in every full-scale tone run, 49 mV peak to peak at tt (652 MHz),
36 mV at ss_cold and 62 mV at ff_hot on the nominal models. With the fix
the same bench at tt prints vbn0_pp_mv of 0.036 (vcm_in 1.35 V) and 0.036
(1.65 V), so the line no longer rings.
