.. ---------------------------------------------------------------------------
.. ff_hot_operating_point.rst    slow operating point at ff_hot with the bank
.. ---------------------------------------------------------------------------

Operating point at ff_hot falls to true gmin stepping
=====================================================

With the bank in place, every whole-macro analysis at ff_hot spends
several minutes in its operating point. In the sign-off run of
signoff/gyrologfilter.toml an ac run took about 9 minutes at ff_hot
against 1.5 at tt, and the noise, tone and trim runs at ff_hot 10 to 16
minutes. The log shows the same pattern in every one: dynamic gmin
stepping fails and true gmin stepping then completes. Before the bank the
ac run at ff_hot took 2.7 minutes, with dynamic gmin stepping completing
(ac bench on the landed core, ``signoff sim signoff/gyrologfilter.toml ac
--corner ff_hot``).

Trials. Each trial took the ac deck of the sign-off run at ff_hot, kept its
power-up ramp and hints, and stopped after the operating point.

==========================================================  ======================================
Trial                                                       Operating point
==========================================================  ======================================
as run (rshunt 1e12)                                        dynamic fails, true gmin completes
no simulator shunt                                          dynamic fails, true gmin completes
rshunt 1e11 or 1e10                                         dynamic fails
the bank's pins, decode and plates given their code levels  dynamic fails
1.5 us ramp instead of 300 ns                               dynamic fails
itl1=500                                                    dynamic fails, true gmin completes
gminsteps=10, straight to true gmin stepping                fails, then source stepping fails
the 52 switches removed, plates floating                    dynamic gmin completes, 3.2 CPU min
the 52 switches replaced by 1 ohm to vss                    dynamic gmin completes, 3.3 CPU min
==========================================================  ======================================

Cause. The hv NMOS bank switches themselves, not the floating plates or
the decode, stop dynamic gmin stepping at 125 C on the fast models. Why
they do is not found.

Fix. None yet. The rows are met at ff_hot, and the cost stands in the CI
time (open items ff_hot_operating_point and ci_time).
