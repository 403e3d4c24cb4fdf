.. ---------------------------------------------------------------------------
.. out_cascode.rst    output cascodes changed to npn13G2
.. ---------------------------------------------------------------------------

hv NMOS output cascodes too slow
================================

The plan drives the load through hv NMOS cascodes. In a scratch comparison
at tt an hv NMOS cascode on the one-VBE gate line gave 160 ps of group delay
at 50 MHz in the output stage, against a 50 ps budget for V-to-I, splitter
and output together. A two-unit npn13G2 common-base cascode gave 73 ps.

The output copies now sink through npn13G2 cascodes whose base sits on a
two-VBE replica. Their collectors face only the 1.2 V load, so they stay
below 1.5 V collector-emitter. A 40 uA sink under each cascode halves its
emitter resistance, and a small cap_cmim from each x2 node to the opposite
output cancels the copies' collector-base feedthrough. The stage adds 16 to
18 ps at 50 MHz in its block bench (tt, ss_cold, ff_hot), not counting the
load pole.
