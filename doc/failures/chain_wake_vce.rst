.. ---------------------------------------------------------------------------
.. chain_wake_vce.rst    Qd collector voltage at wake
.. ---------------------------------------------------------------------------

Chain junction Qd at 1.46 V during wake
=======================================

The wake bench gave a largest VCE of 1.457 V at ss_cold (vcm_in 1.65 V) on
the 32 Qd units of both integrator chains, 43 mV under the specification's
1.5 V and above the 1.40 V aim of the design review. Every other npn13G2
stayed at or below 1.34 V in the same run. In steady state Qd sits at
0.75 V.

1. Cause
--------

A 400 ns copy of the wake deck at ss_cold and vcm_in 1.65 V saved the chain
nodes. The PTAT line vbp0 settles 111 ns after the run starts (en rises at
100 ns) and charges K through the chain feeds, which reach 90 % at 127 ns.
The flat line vbpq follows at 166 to 176 ns, and with it the cascode lines
vcn and vcn1 at 175 to 180 ns. Until then the follower Qk has no collector
current, so Qd's base lags K. K slews at up to 0.16 V/ns, and the 0.87 pF
bypass capacitor from K to Qd's collector drags the collector up with it
while Qd carries less than the displacement current. The peak of 1.457 V
falls at 134 ns, with Qd's base at 0.75 V.

2. Attempts
-----------

Each attempt below was one run of that copy at ss_cold and vcm_in 1.65 V on
the schematic. The figure is the largest Qd collector voltage of
integrator 1.

=====  ===================================================  ===========
Try    Change                                               Peak (V)
=====  ===================================================  ===========
0      none                                                 1.457
1      diode-connected npn13G2 from Qd collector to base    1.450
2      as 1, with a power-down switch on the collector      1.448
3      vcn1 replica at four times its current               1.456
4      as 3, with vcn at twice its current                  1.457
5      flat VBE loop cascode on core_g2, not vcn            1.456
6      hv PMOS clamp, gate on vcn1 (w=8u l=0.45u)           1.440
7      vcn1 fed from vbp0                                   1.462
8      vcn and vcn1 fed from vbp0                           1.443
9      hv PMOS clamp to vss, gate on vss (w=4u l=0.45u)     1.109
10     as 9, w=1u l=1u                                      1.382
11     as 9, w=2u l=1u                                      1.327
12     as 11, well on vdd                                   1.454
=====  ===================================================  ===========

Tries 3 to 8 show that early bias lines do not help. With vcn1 up first
(try 7) the cascode is biased, but Qd is still starved and the collector
rises to vcn1 less a threshold. Try 9 leaks 0.62 uA at ss_cold and 0.81 uA
at ff_hot in operation, about 1 % of Qd's 80 uA.

3. State
--------

Each Qd collector was first given an hv PMOS clamp to vss with its gate on
vss and its well on the collector (try 11). It held the collector near
1.33 V at ss_cold and 1.36 V at slow process, -40 C and 3.6 V, and leaked
64 nA in operation. In the whole sign-off run that followed, the loops
bench's chain fixture and the tone's ramped mismatch sample at ss_cold
found no operating point ('timestep too small' on the reference's cascode
gate replica, xq_cg1). The same chain fixture without the clamps solved.
With the well on vdd (try 12) the fixture solves, but the body effect
leaves the clamp off and the peak at 1.454 V.

The clamp is therefore not in the design. The peak stays near 1.46 V at
ss_cold, under the specification's 1.5 V (vce_wake row) and above the
1.40 V aim, and stands in signoff/pending as chain_wake_vce. A clamp that
keeps the operating point, or a bypass capacitor that does not drag the
collector, is the next step.
