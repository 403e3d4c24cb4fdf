.. ---------------------------------------------------------------------------
.. ac_samples_op.rst    ac mismatch samples without an operating point
.. ---------------------------------------------------------------------------

Mismatch samples of the ac bench found no operating point at ss_cold
=====================================================================

Ten fixed-seed mismatch samples of the ac bench with the extracted core
(``make samples-corners``) found no operating point for samples 4 and 5 at
ss_cold. Dynamic gmin, true gmin and source stepping failed, ngspice's
transient operating point stopped with 'timestep too small' on the
reference's cascode gate replica (xq_cg1), and every node went to NaN.

1. Cause
--------

The operating point, not the circuit. Each sample was rerun alone from its
signoff deck with the supply and enable ramped from 0 V in 10 ns (800 ns,
``uic``). Both reached the normal state, and every node of the reference
came within 10 mV of the nominal circuit's own ramp at ss_cold, as the
following table shows (end of each ramp, extracted core, self-heating off). No device was found outside its usual region. The
feed of the two-VBE cascode line (xmp_cn) sits at 0.19 to 0.20 V of VSD in
the nominal circuit and in both samples alike, by design.

=====================  =========  =========  =========
Node or figure         Nominal    Sample 4   Sample 5
=====================  =========  =========  =========
supply current         1.918 mA   1.876 mA   1.930 mA
vbp0                   1.918 V    1.918 V    1.920 V
core_g                 1.831 V    1.828 V    1.821 V
vcn                    2.799 V    2.807 V    2.800 V
vbn0                   0.774 V    0.774 V    0.775 V
=====================  =========  =========  =========

With every node of sample 4 given a .nodeset from the end of that ramp, its
plain operating point converged directly in 9.5 s to the same state (vbp0
1.9184 V in both). The solution therefore exists, and Newton iteration loses
it on the way. The nominal circuit at ss_cold already needs true gmin
stepping, because dynamic gmin stepping fails there, so the mismatch samples
sit close to the edge.

The trouble lies in the reference's turn-on. The ratio-side cascode gate
(core_g) is made by xmp_cg from the PTAT current that passes through that
cascode. Under a large gmin both lines are pulled low, and the turn-on with
the start-up kick then appears as a sharp step that neither stepping method
follows. Hints on a few reference nodes proved a lottery: hints on eight
bias lines (vbp0, vbpq, core_g, core_g2, vcn, vcn1, vbn0, vbnq) solved
samples 4 and 5, core_g alone solved sample 4, and vbp0
with core_g solved sample 5 but not sample 4.

The following were tried on sample 4 and failed: ngspice's transient
operating point with a 10 ns supply ramp (``optran`` with steps of 0.2 and
0.5 ns, ramps of 10 and 100 ns), 100 true gmin steps and 100 source steps.

2. Fix
------

The ac decks (the filter's and the drawn core's) take their operating point
hints from a power-up ramp of the same run. The deck ramps the supply and
enable from 0 V over 300 ns (``uic``), sets a .nodeset on every net of the
macro from the last point with ``alterparam``, holds the supply and enable
at vdd and reloads the circuit, then runs the operating point and the ac
analysis. Nothing in the circuit changes. benches/netlist.py writes the
hint parameters (benches/op_hints.inc) and the commands that set them
(benches/op_hints.ctl) from cells/, and a test checks that both are current.

With an earlier form of the hints (51 nets, reference and lines only),
``make samples-corners`` solved every ff_hot sample and 9 of the 10 ss_cold
samples. It lost sample 5 instead of sample 4. With the final hints on all
96 nets, the signoff deck of ss_cold sample 5 was rerun alone and its
operating point converged directly with no stepping, to 39.80 MHz and Q
0.7015, as in the run that had solved it. The nominal figures did not move
(40.393 MHz at ss_cold and 59.394 MHz at ff_hot before and after).

With the final hints, ``make samples-corners`` solved all twenty samples,
4 of 10 below 40 MHz at ss_cold (35.97 to 42.58 MHz) and 6 of 10 above
60 MHz at ff_hot (52.65 to 62.41 MHz), and the ac bench at tt, ss_cold and
ff_hot gave the nominal figures unchanged (48.753, 40.393 and 59.394 MHz).
doc/samples_corners.txt lists the figures per sample.
