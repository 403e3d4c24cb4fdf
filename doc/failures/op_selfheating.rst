.. ---------------------------------------------------------------------------
.. op_selfheating.rst    operating point lost to HBT thermal nodes
.. ---------------------------------------------------------------------------

Operating point did not converge at ss_cold
===========================================

After the reference was cascoded, ngspice found no DC operating point for
the reference alone at any corner, and none for the whole filter at
ss_cold. Gmin stepping, source stepping and the transient operating point
all failed, so the ac, pulse, tone and noise benches could not run there.
A supply ramp in a transient still started the reference.

1. Cause
--------

A supply sweep of the reference from 0 V failed between 0.014 and 0.05 V,
where nothing conducts beyond leakage. With the thermal node of every
npn13G2 removed (selft=0) the same cell solved at tt, ss_cold and ff_hot,
and at 3.0 and 3.6 V. Removing it from any one group of devices did not
help. The fault is numerical, in the self-heating network of the kit's
npn13G2 at near-zero current and -40 C, and not a second operating point of
the circuit.

2. Fix
------

Every npn13G2 instance takes selft={hbt_selft}, and each cell defines
hbt_selft=1, so the product keeps the kit's self-heating. The
whole-filter harness and the loop and idle decks set hbt_selft=0 and say
why. No unit carries more than about 40 uW, which heats it by about 0.5 K at
the kit's thermal resistance of about 11 kK/W. With this, the ac bench at
ss_cold solves in 23 s where it had failed after 15 minutes. The startup
bench keeps self-heating on, because it starts from a supply ramp and needs
no operating point.

The block benches kept self-heating on at first. Once the reference's
crossing repair was in, their operating point stopped with 'timestep too
small' on the reference's cascode gate replica (xq_cg1) at slow process,
-40 C and 3.6 V, at fast process, 125 C and 3.0 V, and at slow transistors
with low passives (split, out and integ benches in benches/crossings.toml).
They now set hbt_selft=0 too, and every crossing solves.

3. Wake edge at ff_hot
----------------------

With self-heating off, the wake bench still stopped with 'timestep too
small' 20 ns after en rose, at ff_hot with vcm_in 1.65 V, on the first unit
of the reference's core_g replica. The midpoints of the two cascode gate
replicas (between the hv NMOS diode and the npn13G2 diodes) had no DC path in
sleep and floated. They are now held at vss in sleep like the other lines,
and the same run settles in 79 ns with a largest VCE of 1.26 V. A larger
gmin or a 1 Tohm shunt on every node did not help.
