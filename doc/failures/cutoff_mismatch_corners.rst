.. ---------------------------------------------------------------------------
.. cutoff_mismatch_corners.rst    untrimmed cutoff under mismatch at the corners
.. ---------------------------------------------------------------------------

Cutoff under mismatch outside 40 to 60 MHz at ss_cold and ff_hot
================================================================

The row cutoff_mismatch_corners of the drawn core's configuration holds the
untrimmed cutoff of ten fixed-seed mismatch samples at ss_cold and at
ff_hot to 40 to 60 MHz. The ac bench with the extracted core gives 37.08
to 45.08 MHz at ss_cold (4 of 10 below 40 MHz) and 53.64 to 64.97 MHz at
ff_hot (5 of 10 above 60 MHz), with a cutoff sigma of 7.5 % at both
corners (``signoff sim signoff/gyro_core.toml ac --corner
ss_cold,ff_hot --samples 10``). Every figure in this note comes from that
bench, with gyro_core as extracted and every other block as schematic,
unless the attempt names the schematic core.

1. Margin
---------

The cutoff follows 1/(R C) of the kit's rppd and cap_cmim, which move it
1.494:1 between ss_cold and ff_hot against the window's 1.5:1. The core's
wiring and junction capacitance, which follows neither corner, narrows the
macro's own ratio to 59.01/40.86 = 1.444. That leaves 2.1 % below the
nominal cutoff at ss_cold and 1.7 % above it at ff_hot for all that
mismatch moves. The largest of ten normal samples lies about 1.54 sigma
from the mean, so ten samples inside the window at both corners need a
cutoff sigma of about 1.1 %, and a production yield needs about 0.6 %.
Mismatch also raises the mean of the samples by about 1.5 % over the
nominal run at both corners, which helps at ss_cold and hurts at ff_hot.

2. Cause
--------

The kit gives every npn13G2 instance its own 10 % sigma of area, so a
group of n written-out units has 10 %/sqrt(n). Near Q = 0.707 the -3 dB
frequency moves with Q one to one, and it goes with I0, with both
integrator gains and inversely with the damping ratio. Runs at tt with
mismatch switched off (mm_ok=0) outside one set of devices split the
spread as the following table shows (ten samples each, copies of the
circuit made for this analysis only).

==========================================================  =========  ======  ======
Devices with mismatch                                       Cutoff     Q       f0
                                                            sigma      sigma   sigma
==========================================================  =========  ======  ======
gyro_ptat (PTAT pair, damping reference of vbn0)            7.0 %      5.5 %   2.1 %
gyro_core chain groups (copies into the chains, followers)  3.7 %      1.9 %   1.8 %
gyro_integ (Qd, Qk, chain feeds)                            2.9 %      1.5 %   1.4 %
gyro_core damping sinks                                     1.4 %      1.4 %   0.0 %
gyro_core cross copies                                      0.1 %      0.1 %   0.0 %
==========================================================  =========  ======  ======

The largest term is the damping reference: eight npn13G2 units in
gyro_ptat set vbn0, and with it the 48 damping sinks of both x1 halves, so
their 3.5 % group sigma reaches Q undivided. The remaining terms sit in the
chains. Every chain group (copies, followers, Qk and Qd) carries 16 or 32
units on a K or E node, whose capacitance sets the excess phase of the
integrators (2.92 degrees for integrator 1 at tt against the plan's 2).
Halving their sigma takes four times the units and about four times the
junction capacitance on those nodes.

3. Attempts
-----------

Each attempt ran the same bench at ss_cold and ff_hot with ten samples,
except where the table says otherwise. Any change in the number of devices
draws new samples from the same seeds, so ten samples resolve a change of
sigma only to about +- 22 %.

The following table lists the attempts.

=====  ================================================  ==========================================  ============================
No.    Change                                            Result                                      Kept
=====  ================================================  ==========================================  ============================
1      damping reference of vbn0 from 8 to 32 N units    ss_cold 38.12 to 44.02 MHz (2 of 10 below   no, see below
       and from 2 to 8 P units, the beta helper load     40), sigma 4.6 %, Q sigma 2.8 %; ff_hot
       and compensation capacitor scaled alike,          55.47 to 63.56 MHz (5 of 10 above 60),
       reference cascode 4 um                            sigma 4.2 %, Q sigma 2.7 %; nominal
                                                         cutoff and Q unchanged; wake, startup,
                                                         idle, sleep, loops and mode benches met
                                                         at every corner
1a     the same with the reference cascode at 8 or 2 um  at 8 um the power-up ramp stopped in the    no
                                                         cascode gate replica (xq_cg1) for ss_cold
                                                         samples 5 and 8, at 4 um the model
                                                         bench's split fixture found no operating
                                                         point at ss_cold there, and at 2 um the
                                                         startup bench stopped there at tt with a
                                                         10 ns ramp
2      attempt 1 and the PTAT pair from 8 and 64 to 16   ss_cold 35.23 to 43.43 MHz (6 of 10         no, more samples below
       and 128 units, detector 4 units                   below 40), sigma 7.0 %; I0 sigma 2.4 %      40 MHz
                                                         against 3.0 %; ff_hot not run
3      attempt 1 and every chain group doubled at the    integrator 2 excess phase 1.56 to 2.00      no, would need the core
       same ratios (core copies and followers 16 to 32   degrees, its loss 0.42 to 0.65 MHz,         redrawn with 128 more units
       units a half, Qd 32 to 64, Qk 16 to 32), on the   nominal Q 0.702 either way; ten samples     for no measured gain
       schematic core at tt                              sigma 4.5 %, Q sigma 3.5 %
=====  ================================================  ==========================================  ============================

4. State
--------

No attempt stands, and the row stays in signoff/pending with the figures of
the landed circuit, 37.08 MHz at ss_cold and 64.97 MHz at ff_hot as its
worst samples, 9 of 20 outside the window. Attempt 1 is the best measured
one and works on the cause, but the reference's cascode gate replica
(xq_cg1), which has stopped the simulator before (failure note on the ac
samples' operating point), stopped a run of some
bench at every cascode size tried, and a row that can't run fails. Making
that replica converge in every deck would come first in a next try. Even
with attempt 1, the chains and the PTAT pair leave a cutoff sigma of about
4 % against the 1.1 % that the margin of section 1 allows. The trim of the
capacitor bank brings each die to 50 MHz +- 3 % at test, which does not
meet the untrimmed row.
