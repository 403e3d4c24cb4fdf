.. ---------------------------------------------------------------------------
.. thd_mismatch.rst    second harmonic of mismatched parts
.. ---------------------------------------------------------------------------

Second harmonic of mismatched parts above the THD limit
=======================================================

Design review DR10 asks for the full-scale tone on mismatch samples. Ten
samples of the tone bench (``make samples``: ``signoff sim`` at tt, vcm_in 1.35 V, the kit's mismatch
sections, signoff's sample seeds 1 to 10, schematic) gave the THD below on
the first whole circuit. Six of ten are above -35 dBc. The nominal run gives
-51.0 dBc. The aim is at least eight of ten samples below -35 dBc.

==========  =========  ==========  =========
Sample      THD, dBc   Sample      THD, dBc
==========  =========  ==========  =========
1           -30.84     6           -31.36
2           -32.18     7           -36.51
3           -43.92     8           -34.41
4           -39.81     9           -37.05
5           -32.87     10          -27.33
==========  =========  ==========  =========

The THD row of the specification is met on the nominal runs, and no row
holds THD under mismatch.

1. Cause
--------

Almost all of the excess is the second harmonic. Each + path and its - twin
carry the pair's common part, x+ + x-, which grows with the signal. A gain
split between the two turns that common part into a second harmonic. The
kit's mismatch library varies the area of each npn13G2 instance by 10 %
sigma, whatever its emitter length, so a 16-unit group has 2.5 % and the
split of two such groups 3.5 %.

The sensitivity bench (``make sensitivity``: ``signoff sim`` at tt, vcm_in
1.35 V, nominal models, schematic) adds one unit to one + group at a time.
The following table gives the second harmonic of each step and that figure
scaled to one sigma of the split of two groups. The first seven rows come
from the first whole circuit, and the rest from the circuit of attempt 1
below, with SENSITIVITY_PATHS naming them. The chain groups of gyro_integ
step both chains at once, because one subcircuit serves both.

==========  ============================  =====  =========  ==========
Group       Path                          Units  Step, dBc  Sigma, dBc
==========  ============================  =====  =========  ==========
xq_ma       turning mirror of side a      16     -43.5      -48.5
xq_cu       copy of u+ into its chain     16     -41.2      -46.1
xq_fu1p\_   follower of u+ onto C1+       16     -41.3      -46.2
xq_cp1p\_   copy of x1+ into chain 1      16     -41.9      -46.8
xq_cc1n\_   cross copy of x1+ onto C1-    9      -35.3      -42.8
xq_dm1p\_   damping sink on C1+           23     -45.0      -48.4
xq_p        output copy of x2+            16     -40.0      -45.0
xq_d1\_     diode of u+ on n1             32     -45.3      -47.3
xq_du       junction of the u+ chain      32     -47.2      -49.1
xq_fx1p\_   follower of x2- onto C1+      16     -40.6      -45.6
xq_cp2p\_   copy of x2+ into chain 2      16     -40.4      -45.4
xq_fx2p\_   follower of x1+ onto C2+      16     -41.8      -46.8
xq_cc2n\_   cross copy of x2+ onto C2-    16     -41.9      -46.9
xq_dp       junction of both chains       32     -57.6      -59.5
xq_kp       follower of both chains       16     -51.2      -56.2
==========  ============================  =====  =========  ==========

A split of the output copies by one unit in 16 gives -40.0 dBc, against
-40.5 dBc from the common part of an exact geometric-mean pair at four times
Iq, so the harmonic is the expected one. Every step outside the chains comes
to -55 to -58 dBc for a split of 1 %, so each group of n units adds about
the same share, in proportion to 1/n. The chains' own junctions and
followers add 10 dB less, in part because the step moves the x1 and the x2
chain together. Added in power, the pairs of the table and the unmeasured
twins of the same kind (the follower of u+ in its chain, the turning mirror
of side b) come to about -35 dBc, about 1.5 dB below the measured median,
so some smaller splits are not in the table (the splitter's followers and
hv PMOS mirrors, the V-to-I).

The same splits also unbalance the pairs at rest. An operating point of
sample 4 of attempt 1 below (tt, op only, currents summed over each group)
gave 29.2 and 50.6 uA in the x2+ and x2- readouts against 35.7 and 38.2 uA
in the splitter's diodes. The followers of x2 onto C1 were split by 15 % and
the u path by 11 %, and the x2 pair moved to balance them. With a static
difference of half of Iq, one half reaches its trough much earlier in the
cycle than the other, and that sample gave -25.0 dBc, nearly all second
harmonic.

Counted by share in this table, the groups outside the integrator loops
(the splitter's turning mirrors, diodes, copies and u chains, and the output
copies) carry about a third of the power after attempt 1, and the core
about two thirds, -36.8 dBc of the -34.9 dBc. Eight of ten samples below
-35 dBc need about -37 dBc in all, so even with no split left outside the
loops the core's splits would have to fall as well. Inside
the loops every group is tied by its coefficient to the 16-unit readouts
(the cross copies of x1 are 9 units because c1 is 2 - sqrt(2)), and more
units on a chain or K node lower the poles that set the excess phase.

2. Attempts
-----------

Every attempt is recorded with ``make samples`` at tt and vcm_in 1.35 V on
the schematic. Changing the unit count of any group changes the order in
which the kit draws its mismatch, so every sample of an attempt is a new
draw, and ten samples resolve no change smaller than about 2 dB in the
median.

Attempt 1 doubled the splitter's groups that carry the u path and the
class-A subtraction: the turning mirrors (ta, ma, tb, mb), the diodes of n1
and n2 and the copies of u+ and u- into their chains, from 16 to 32 units
each, with the stack's lower junction at 32 units so that the product stays
Iq^2. The splitter's chain junctions and followers keep 32 and 16 units,
because their area product sets the K-node voltage at 2 I0. The output
copies keep 16 units, because 16 more on each x2 node with a doubled cross
capacitor add about 150 fF there, which lowers fc and Q by about 1.5 % at
every corner for a share of about 0.2 dB. On the nominal models the tone
bench gives -50.6 dBc at tt (vcm_in 1.35 V), -49.8 and -48.1 dBc at ss_cold
and -52.8 and -52.0 dBc at ff_hot (vcm_in 1.35 and 1.65 V), and the ac bench
48.81 MHz at tt as before. The smallest phase margin at ff_hot is now
50.9 degrees, in the splitter's loop (loops bench), against 53.2 degrees
for the smallest of any loop before. The doubled copies load that loop's
emitter node.

The following table gives the ten samples of attempt 1.

==========  =========  ==========  =========
Sample      THD, dBc   Sample      THD, dBc
==========  =========  ==========  =========
1           -32.44     6           -40.42
2           -29.73     7           -42.26
3           -31.44     8           -35.24
4           -25.02     9           -37.59
5           -34.59     10          -40.17
==========  =========  ==========  =========

Five of ten are below -35 dBc and the median is -34.9 dBc, against four of
ten and -33.6 dBc before. The model above predicts about 0.6 dB for this
attempt, which the ten samples cannot resolve.

Attempt 2 took every group outside the loops that attempt 1 left, on a copy
of the cells that the project does not keep: the turning mirrors at 64 units,
the output copies at 32 units with cross capacitors of twice the area
(10.6 um square), and the V-to-I pair at 8 units a side. The diodes and
copies of n1 and n2 stay at 32 units, because 64 of each would put about
800 fF on a node whose current falls to a quarter of Iq. The nominal THD
became -47.6 dBc at tt, 3 dB worse than attempt 1, which was not traced
further. The following table gives its ten samples.

==========  =========  ==========  =========
Sample      THD, dBc   Sample      THD, dBc
==========  =========  ==========  =========
1           -32.66     6           -40.15
2           -35.03     7           -25.22
3           -43.49     8           -39.43
4           -31.26     9           -35.67
5           -27.00     10          -29.20
==========  =========  ==========  =========

Five of ten are below -35 dBc and the median is -33.8 dBc. Attempt 2 is
not kept, because it gains nothing that ten samples show and loses 3 dB of
nominal THD, and because its output copies would shift fc.

3. State
--------

The aim is not met after two recorded attempts, and the circuit of attempt
1 is kept. The table of section 1 shows why the groups outside the loops
cannot reach it on their own, and the plan's excess-phase budget bounds the
groups inside. The item stands in signoff/pending as thd_mismatch.
