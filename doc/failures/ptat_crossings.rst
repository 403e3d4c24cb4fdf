.. ---------------------------------------------------------------------------
.. ptat_crossings.rst    cutoff outside the window at the crossings
.. ---------------------------------------------------------------------------

Cutoff outside 40 to 60 MHz at the temperature crossings
========================================================

The landed filter met the cutoff row at tt, ss_cold and ff_hot, but gave
38.76 MHz at slow process, 3.0 V and 125 C and 61.93 MHz at fast process,
3.6 V and -40 C. The locked corners pair cold with high passives and hot with
low ones, so the fall of the cutoff with temperature stayed hidden in them.
Every figure in this note comes from the schematic with estimated wire
loads, from ``signoff sim signoff/gyrologfilter.toml ac --corner C`` with
``--at temp=-40,125`` for ss_cold and ff_hot. No layout was extracted and no
model was used.

1. Causes
---------

Two spreads added up. At one temperature, fast over slow was 1.504 at -40 C
and 1.513 at 125 C, against 1.486 for rppd and cap_cmim alone (the bare
resistor and the probe capacitor of the same runs) and 1.500 for the window.
The rest came from the reference and from Q.

The following table splits the landed reference's I0 R/T, fast over slow at
one temperature. Each row changes one set of model parameters to its slow
and fast value on otherwise typical models at 3.3 V, in the reference alone
(a P unit of the I0 line at 1.7 V drain, selft=0).

==========================================  ==========  ==========
Source                                      -40 C       125 C
==========================================  ==========  ==========
HBT base current (ibei)                     +0.16 %     +0.44 %
HBT saturation current (is)                 +0.08 %     +0.42 %
HBT emitter resistance (re)                 -0.13 %     -0.10 %
MOS corner                                  +0.12 %     +0.13 %
Supply, 3.0 to 3.6 V                        +0.37 %     +0.37 %
==========================================  ==========  ==========

Most of the HBT terms came through the start-up detector. Its four units
saturate once the kick is released and took 0.06 uA (slow, -40 C) to
0.41 uA (slow, 125 C) of base current from the diode side. The supply term is
channel-length modulation of the P units, about two thirds in the P feeds of
the chains, whose drains follow the K nodes, and one third in the core's own
mirror.

Over temperature at one process the cutoff fell 5.9 % (slow) and 5.3 %
(fast) from -40 to 125 C. The ac bench now prints fc/(I0/(2 pi C VT)) with
VT = kT/q as fc_norm, and it fell 2.2 % at every process, which is the rise of
the emission coefficient that the loops see. The landed reference held
I0 R/T flat with a flat offset of 3.1 mV under its diode side, which undid the
loops' own cancellation of n, and rppd's +170 ppm/K took the remaining 3 %.

Q moved with beta. Base current of the readouts acts as extra damping, so Q
was 0.7048 at slow process and 125 C (beta about 255 at 2.5 uA) and 0.7090
at ff_hot (beta about 860). Near Q = 0.707 the -3 dB frequency moves with Q
almost one to one, which put 0.5 % of the isothermal spread at 125 C.

2. Fix
------

The diode-side offset is removed. A flat P unit now drives about 1.8 mV into
a foot of ten rppd of the PTAT resistor's own shape under it, so the offset
subtracts from delta VBE and tilts I0 R/T up with temperature by the amount
that rppd and the loops' n take away. The start-up detector has two units
and a weaker pull-up (w=0.5u l=12u), which halves its base current. The beta
helper of the N line has twenty-four diode units in place of eight, so its
base current lowers the damping sinks by about 3/beta and holds Q level
between slow and fast HBTs. The resistor is trimmed so that tt sits on the
geometric mean of the extremes.

3. Attempts
-----------

Each attempt was run at all three corners and both crossings. The following
table gives the -3 dB cutoff in MHz.

=========================  ======  ======  ======  ======  ======  ======  ======
Attempt                    tt      ss      ff      ss      ss      ff      ff
                           27 C    -40 C   125 C   -40 C   125 C   -40 C   125 C
=========================  ======  ======  ======  ======  ======  ======  ======
0, landed                  48.81   41.18   58.66   41.18   38.76   61.93   58.66
1, offset and detector     48.42   39.73   59.71   39.73   39.68   59.55   59.71
2, helper load and trim    48.72   40.06   59.93   40.06   40.02   59.95   59.93
=========================  ======  ======  ======  ======  ======  ======  ======

The ss and ff columns at their own temperature are the ss_cold and ff_hot
corners, so they repeat in the crossing columns. The next table gives the
ratios and the smallest margin to the window.

=========================  ==========  ==========  ==========  ==============
Attempt                    ff/ss       ff/ss       largest     smallest
                           -40 C       125 C       over least  margin
=========================  ==========  ==========  ==========  ==============
0, landed                  1.504       1.513       1.598       -3.2 %
1, offset and detector     1.499       1.505       1.505       -0.8 %
2, helper load and trim    1.496       1.497       1.498       +0.06 %
=========================  ==========  ==========  ==========  ==============

Attempt 1 flattened the cutoff over temperature (slow 39.73 and 39.68 MHz,
fast 59.55 and 59.71 MHz) and took the reference's fast-over-slow I0 R/T from
1.0068 to 1.0032 at -40 C and from 1.0132 to 1.0078 at 125 C. The isothermal
ratio at 125 C stayed at 1.505. Attempt 2 added the helper load, which took
Q at slow process and 125 C from 0.7051 to 0.7101 and at ff_hot from 0.7089
to 0.7107, and trimmed the foot and the resistor.

After attempt 2 the geometric mean of the extremes is 48.98 MHz and tt
reads 48.72 MHz, because I0 R/T bows about 0.5 % low at 27 C against a line
through its ends. Q is 0.7090 at tt, 0.7073 at ss_cold and 0.7107 at ff_hot.
fc_norm reads 0.9361, 0.9289 and 0.9190 at tt for -40, 27 and 125 C.

The pull-up was first made w=0.5u l=16u, which stopped the startup bench's
10 ns ramp at tt with 'timestep too small' in the cascode gate replica, so it
is w=0.5u l=12u. The ac bench was run again on the final circuit, with that
pull-up and the helper loop capacitors of the note "Base line helper loops
without phase margin", and every figure of attempt 2 moved by 0.002 MHz or
less (40.025 MHz at slow process and 125 C, 59.952 MHz at fast process and
-40 C, 48.723 MHz at tt).

4. What is left
---------------

The smallest margin is 0.02 MHz, at slow process and 125 C, so any change of
the core capacitors or of the damping moves the crossings out again unless
tt is re-centred on the geometric mean of the extremes. Fast over slow at one
temperature is still 0.7 % above the passives. About 0.29 % of it is the
supply term, most of it in the uncascoded P feeds of gyro_integ and
gyro_split on vbp0, and the rest is the core's own beta error (about
2/beta), which no change in this block removed.

The following table gives the startup bench after the fix (both ramps give
the same figures).

=====================  ========  ========  =============
Run                    iref_ua   i0rt_rel  vce_ref_max_v
=====================  ========  ========  =============
tt                     9.98      1.000     0.816
ss_cold                6.96      0.978     0.862
ff_hot                 14.80     1.027     0.728
slow, 3.0 V, 125 C     12.07     1.019     0.723
fast, 3.6 V, -40 C     8.50      0.981     0.879
=====================  ========  ========  =============
