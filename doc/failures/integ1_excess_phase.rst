.. ---------------------------------------------------------------------------
.. integ1_excess_phase.rst    integrator 1 over its excess-phase budget
.. ---------------------------------------------------------------------------

Integrator 1 over its excess-phase budget
=========================================

The model bench measures both integrators on the extracted core at each
corner's own f0 (``signoff sim signoff/gyrologfilter.toml model``, figures
block_excess1_deg and block_excess2_deg). Integrator 1 adds 2.92 degrees at
tt, 2.68 at ss_cold and 3.36 at ff_hot, against the architecture's 2 degrees
at tt and 0.3 degree of change between corners. Integrator 2 adds 0.80, 0.78
and 0.91 degrees and meets both.

Cause. Not isolated. The bench finds integrator 1's part from the run with
a current injected on the x2 capacitors, as the path from x2 back onto C1
(the x2- chain and the follower onto C1+), after the damping that the
replica sink gives. The extra phase therefore lies on that path or in the
damping ratio that splits it from the loop; no block run has yet named the
node.

Fix. Not made yet. The damping absorbs the sum, so Q is 0.707 to 0.710 in
the macro (ac bench) and the cutoff rows are met at every corner; the miss
stands in signoff/pending under excess_phase.
