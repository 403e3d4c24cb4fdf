.. ---------------------------------------------------------------------------
.. bank_unswitched.rst    node capacitance that no switch removes
.. ---------------------------------------------------------------------------

Slice A's fixed part has no room left
=====================================

The bank plan sizes slice B's fixed part above slice A's by the node's
unswitched capacitance plus twice the open switches' series capacitance,
counting about 0.42 pF of wiring as unswitched. With 38 fF units sized for
the trim range, slice A needs a negative fixed part to put short range at
100 MHz at the default code.

Cause. The node's unswitched capacitance is about 1.05 pF, not 0.42 pF.
About 0.55 pF of it is the npn13G2 junctions on the node (copy bases,
follower emitters, cross-copy and damping collectors), which are present in
the schematic as well, and about 0.5 pF is wiring. Short range also lands
about 4 % lower than the capacitance ratio alone predicts, because the
input and output stages add their own roll-off at 100 MHz (trim codes of
the schematic core: 1/f is linear in the code in both modes, and the ratio
of the slopes gives the two modes' constants).

Fix. Slice A holds its six trim bits only, and slice B 47 fixed units. The
default code gives 48.94 MHz in long range and 98.23 MHz in short range at
tt (``signoff sim signoff/gyrologfilter.toml ac --corner tt --samples 0``,
extracted core), and each mode is trimmed with its own code, so short range
reaches 100 MHz by the trim. The untrimmed extremes over the corners and
both temperature ends are 40.73 MHz (ss_cold, 125 C) and 59.20 MHz (ff_hot,
-40 C) (``signoff sim signoff/gyro_core.toml ac --corner ss_cold,ff_hot
--samples 0``).
