.. ---------------------------------------------------------------------------
.. trim_step_short.rst    short-range trim step above the budget
.. ---------------------------------------------------------------------------

Short-range step of 2.95 % at the carry into bit 3
==================================================

Every code at tt (``make trim-codes``, extracted core, doc/trim_codes.txt)
gives a largest step of 2.47 % in long range, within the 2.5 % of the trim
budget, and 2.95 % in short range, both at the carry from code 7 to 8. The
cutoff falls at every step in both modes.

Cause. Bits 0 to 2 carry 2.2 to 4.3 fF of bottom-plate wiring a unit
against 1.5 to 1.9 fF for the large groups (extraction of the second
array), and open switches keep that wiring in series with their units. So
the small bits weigh a little less than their share, and every carry into
a larger bit steps further. In short range the bank is half the node, so
the same error is a larger part of the cutoff.

Fix. None tried yet. Shorter plate routes for the small bits, or their
units placed next to their switches, would be the first try.
