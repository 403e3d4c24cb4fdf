.. ---------------------------------------------------------------------------
.. loops_fixture_op.rst    loop fixture operating point failed at ss_cold
.. ---------------------------------------------------------------------------

Loop fixture without an operating point at ss_cold
==================================================

After the reference was changed for the crossing cutoff, the chain fixture of
the loops bench found no operating point at ss_cold. Gmin stepping, source
stepping and the transient operating point all failed, with the thermal node
of a fixture follower at nan, and the whole bench stopped.

The deck set hbt_selft=0 ahead of the cells, but every cell sets it to 1
again, and the fixture's own npn13G2 units took the model's default with
self-heating on. Self-heating stalls npn13G2 at zero current and -40 C. The
landed reference had converged there by chance.

The bench now replaces the cells' setting with hbt_selft=0 and gives the
fixture's units selft={hbt_selft}, as harness.inc does for the macro. The
chain fixture then converged at ss_cold. The loops bench therefore now runs
every loop with self-heating off, also in the macro, where the harness had
already turned it off.
