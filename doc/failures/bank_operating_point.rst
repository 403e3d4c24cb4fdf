.. ---------------------------------------------------------------------------
.. bank_operating_point.rst    plain operating point lost in short range
.. ---------------------------------------------------------------------------

No operating point in short range without hints
===============================================

With the bank in place, the noise deck at sr = 1 and tt failed gmin and
source stepping and stopped in ngspice's transient operating point for
minutes, and the tone deck at sr = 1 and vcm_in 1.65 V ended its
operating point in NaN on every node (schematic, ``signoff sim
signoff/gyrologfilter.toml noise --at sr=1`` and ``tone --at sr=1``). The
same decks solved at sr = 0.

Cause. An open bank switch leaves its bottom plate on nothing but the
drain junction's leakage and the units' capacitance. In short range the
seven plate nets of slice B at each node, 28 in all, sit on that, and
Newton's method from the plain start wanders off on them.

The same happened at sr = 0 in further decks: the pulse deck's plain
operating point at tt failed gmin and source stepping, the wake deck's
enabled one at tt lost the reference's turn-on, and the loops bench's
split and ptat loops at tt ran for more than 12 and 30 minutes.

Fix. The ac, noise, tone, wake, mode and loop decks take benches/powerup.inc
and benches/powerup.ctl: a 300 ns ramp of supply and enable from 0 V, then
a .nodeset on every net of the macro from its last point
(benches/op_hints.inc, now 188 nets with the bank's), as the ac decks
already did for mismatch samples at ss_cold. Every run also sets
rshunt=1e12, which let the pulse deck's plain operating point solve. The
decks then solve at every corner and in both modes: the noise deck at
sr = 1 gives a short-range dynamic range of 49.98 dB and the tone deck
-49.17 dBc at tt (schematic core), and the wake bench at tt 90.8 ns and
1.30 V. No circuit change was made. At ff_hot the hinted operating point
is slow (failure note on the operating point at ff_hot).
