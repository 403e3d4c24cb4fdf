.. ---------------------------------------------------------------------------
.. thd_mismatch.rst    second harmonic of mismatched parts
.. ---------------------------------------------------------------------------

Second harmonic of mismatched parts above the THD limit
=======================================================

The tone bench runs one fixed-seed mismatch sample (seed 7) beside each
nominal tone, as design review DR10 asks. That sample gave -36.5 dBc at tt and
vcm_in 1.35 V, inside the -35 dBc limit. Ten samples of the same bench
(``make samples``: ``signoff sim`` at tt, vcm_in 1.35 V, the kit's mismatch
sections, signoff's sample seeds, schematic) gave the THD below. Six of ten
are above -35 dBc. The nominal run gives -51.0 dBc.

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
holds THD under mismatch. The seed 7 sample alone did not show the miss, and
DR10 is therefore not met.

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
scaled to one sigma of the split of two groups.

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
==========  ============================  =====  =========  ==========

A split of the output copies by one unit in 16 gives -40.0 dBc, against
-40.5 dBc from the common part of an exact geometric-mean pair at four times
Iq, so the harmonic is the expected one. The macro holds about twenty such
pairs of npn13G2 groups (splitter 7, core 8, chains 4, output 1), besides
the hv PMOS feeds. At -43 to -48 dBc each, added in power, they come to
about -33 dBc, which matches the median of the ten samples, -33.6 dBc. The
plan counted only the integrators' cross copies.

2. Fix
------

Not made. The only lever the kit's mismatch model leaves is the number of
instances in a group: each doubling lowers every share by 3 dB and adds its
junction capacitance to nodes whose poles already set the excess phase.
With the spread of the ten samples (4.8 dB sigma), nine parts in ten would
meet -35 dBc at a median near -41 dBc, which takes about six times the
units of every group. A trim of the split between the x2+ and x2- output
copies, set once per part, would cancel the sum of the low-frequency
shares at one point, but the specification's untrimmed condition is stated
for the cutoff only and the plan has no trim. The choice goes back to the
plan's review, and the item stands in signoff/pending as thd_mismatch.
