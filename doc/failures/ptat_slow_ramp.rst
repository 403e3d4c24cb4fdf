.. ---------------------------------------------------------------------------
.. ptat_slow_ramp.rst    time step failure on a slow supply ramp
.. ---------------------------------------------------------------------------

Slow supply ramp stopped the simulator
======================================

With the supply ramped from 0 V in 100 us, ngspice stopped with "timestep too
small" near 1.2 V of supply. The VBE loop of the flat line switched on
regeneratively there, faster than the step could follow.

A 96 fF cap_cmim on the VBE device collector slows that turn-on. The start-up
bench now runs the 10 ns and 100 us ramps at all three corners in the sign-off
run.
