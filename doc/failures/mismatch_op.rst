.. ---------------------------------------------------------------------------
.. mismatch_op.rst    operating point of the ss_cold mismatch sample
.. ---------------------------------------------------------------------------

Mismatch sample of the tone did not finish at ss_cold
=====================================================

The tone bench first ran its fixed-seed mismatch sample (seed 7) at every
corner. In the first clean-clone ``.ci/run`` of that version, the sample at
ss_cold and vcm_in 1.65 V had not finished after the 30 minutes that signoff
allows a command. Every other tone run took 4 to 8 minutes. The run failed,
and with it the thd and vce_tone rows. The tone bench then ran its sample at
the typical corner only.

1. Cause
--------

The operating point, not the circuit. A standalone rerun of the same deck
failed dynamic gmin, true gmin and source stepping at the operating point,
and its transient then started an operating point of its own, which had not
finished after 22 minutes. The same sample, on the same netlist and header,
was then powered up from 0 V instead (supply and enable ramped in 10 ns, the
tone started at 400 ns, 1 us in all). That run finished in 7.7 minutes on
one thread. The supply current settled at 1.96 mA within 150 ns, and every
capacitor node, splitter node and bias line came to its usual level. The
sample therefore has a normal state that power-up reaches. Why Newton
iteration misses it was not traced further.

The same ramped run showed the damping sink line vbn0 oscillating at
620 MHz, 34 mV peak to peak, from before the tone started. A ramped run of
the nominal circuit at ss_cold (400 ns, no tone) gave the same oscillation,
35 mV peak to peak, so it is not a property of the sample. The tone bench
now prints the line's peak-to-peak as vbn0_pp_mv, and at tt it reads 49 mV
at 652 MHz on the nominal models (``make samples``). The loop is the beta
helper of the vbn0 line in the reference (the single-unit follower onto
vbn0, the eight-unit junction on that line and its cascode back to the
follower's base). Its mean current stays within 0.4 % of the operating
point, because the loop holds the average. The item stands in
signoff/pending as vbn0_oscillation.

2. Fix
------

The mismatch sample of the tone bench no longer starts from an operating
point. Its deck ramps the supply and enable from 0 V, starts the tone
400 ns later, and reads the rest state 5 ns before the tone. The record is
then shifted back in time, so that the sample's figures are taken exactly
as the nominal run's. The nominal run keeps its operating point, and the
two runs go side by side, so a tone job takes as long as its sample. The
sample runs at every corner again.

At tt, the ramped run and an operating-point run of the same draw (seed 7,
sample 7 of ``make samples``) gave -42.2589 and -42.2583 dBc. The following
table gives the tone bench at ss_cold and ff_hot (``signoff sim ... tone
--corner ss_cold`` and ``--corner ff_hot``, schematic). The nominal run took 5.4 minutes and the ramped
sample 8.7 minutes at 1.65 V, side by side. Its sample is seed 7 on the
circuit after the splitter's groups were doubled (failure note on the second
harmonic of mismatched parts), which the kit draws anew, so it is not the
draw whose operating point failed.

==========  ==========  ============  ============  ==============
Corner      vcm_in, V   THD, dBc      VCE max, V    Sample, dBc
==========  ==========  ============  ============  ==============
ss_cold     1.35        -49.78        1.185         -41.10
ss_cold     1.65        -48.05        1.045         -41.01
ff_hot      1.35        -52.78        1.147         -43.45
ff_hot      1.65        -51.98        1.025         -43.45
==========  ==========  ============  ============  ==============

3. Ramp start after the reference repair
----------------------------------------

Once the reference's crossing repair and the drawn core were in, the ramped
sample failed at ss_cold at both common modes in the clean-clone sign-off
run: the transient's operating point at zero supply stopped with 'timestep
too small' on the reference's cascode gate replica (xq_cg1). A 30 ns copy
of the same deck started from an operating point solved. The tone bench now
tries the ramp first and, where ngspice fails on it, runs the sample from an
operating point, and says so in its log. A ramp that fails does so within a
minute. In the final sign-off run both ss_cold samples took the operating
point and gave -38.7 and -38.6 dBc, and the tt and ff_hot samples kept the
ramp (-38.1 and -37.5 dBc).

4. Sample out of CI
-------------------

The sample cost about 28 CPU minutes of every CI run, so it left the tone
bench, and its ramp and fallback went with it. The same draw is sample 7
of ``make samples`` at tt, which starts from an operating point.
