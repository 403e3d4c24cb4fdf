.. ---------------------------------------------------------------------------
.. vtoi_wake_vce.rst    V-to-I collectors lifted at wake-up
.. ---------------------------------------------------------------------------

V-to-I pair at 2.7 V collector-emitter during wake-up
=====================================================

The wake bench found the V-to-I input pair at 2.73 V collector-emitter
(tt, vcm_in 1.35 V), against the 1.5 V limit. The bleed PMOS devices that
feed the collectors take their gate from the flat line, which settles before
the tail gate has charged its 220 um of NMOS. For some tens of nanoseconds
the bleed current had nowhere to go but up the collector node, until the
cascode conducted backwards into the splitter's PMOS diode.

The bleed gate is now made from one tail unit into a PMOS diode, so the
bleed follows the tail and never leads it. In sleep the collectors are also
tied to the sensed common mode. A scratch wake deck of the enable, reference,
V-to-I and splitter then gave a largest VCE of 1.04 V at tt (vcm_in 1.35 V)
and 0.77 V at ff_hot (vcm_in 1.65 V). The wake bench of the whole filter
covers the case at every corner and both common modes.

The same bench then found 1.61 V at ss_cold (vcm_in 1.65 V), this time at
sleep entry. The splitter's PMOS diodes are pulled to vdd as pd_b falls and
kick the collectors up through the cascodes' overlap capacitance, faster than
a 1 um switch to the common mode could hold them. With an 8 um switch the
scratch deck (enable, reference, V-to-I and splitter, on, sleep, on) gives
1.37 V at ss_cold with inn 0.1 V below inp. A 20 um switch gave the same, so
the rest is set by the timing of pd against pd_b.
