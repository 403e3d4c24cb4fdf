.. ---------------------------------------------------------------------------
.. mode_change_vce.rst    chain junctions above 1.5 V in the short-range wake
.. ---------------------------------------------------------------------------

Chain junctions at 1.513 V in the short-range wake
==================================================

The mode bench at ss_cold gives 1.513 V of largest VCE, on the chain
junctions Qd of integrator 1 (xq_dp1 to xq_dp16), against the 1.5 V of the
mode_change_vce row (``signoff run signoff/gyrologfilter.toml``, extracted
core). The peak falls in the wake-up from sleep in short range. tt and
ff_hot give 1.34 and 1.26 V, and settling is met at every corner.

Cause. The same devices reach 1.474 V in the long-range wake at ss_cold
(failure note on the Qd collector at wake). In short range slice B is
open, so the states rebuild with half the capacitance and the chain nodes
overshoot further while the reference and the splitter are still coming
up.

Fix. None tried yet. The row stands in signoff/pending with its figure.
