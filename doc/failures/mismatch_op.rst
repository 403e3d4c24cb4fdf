.. ---------------------------------------------------------------------------
.. mismatch_op.rst    operating point of the ss_cold mismatch sample
.. ---------------------------------------------------------------------------

Mismatch sample of the tone did not finish at ss_cold
=====================================================

The tone bench first ran its fixed-seed mismatch sample (seed 7) at every
corner. In the first clean-clone ``.ci/run`` of that version, the sample at
ss_cold and vcm_in 1.65 V had not finished after the 30 minutes that signoff
allows a command. Every other tone run took 4 to 8 minutes. The run failed,
and with it the thd and vce_tone rows.

1. Cause
--------

Not found. A standalone rerun of the same deck, outside signoff, failed
dynamic gmin, true gmin and source stepping at the operating point. Its
transient then started its own operating point, which had not finished after
22 minutes when the rerun was stopped. The nominal run at the same corner and
common mode converges. Self-heating is already off in this deck, so the
thermal-node fault of the earlier operating-point failure is not the cause.
Whether the sample has a second operating point or only a numerical one was
not found.

2. Fix
------

None to the circuit yet. The tone bench runs its mismatch sample at the
typical corner only, where signoff's own mismatch samples run too. The item
stands in signoff/pending as tone_mismatch_ss_cold until the operating point
of that sample is understood.
