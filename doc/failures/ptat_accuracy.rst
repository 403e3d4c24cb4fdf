.. ---------------------------------------------------------------------------
.. ptat_accuracy.rst    reference collector voltage and I0 R/T error
.. ---------------------------------------------------------------------------

Reference collectors near breakdown and I0 R/T off by 2 %
=========================================================

After the first repair the reference still put npn13G2 collectors at 1.55 V
(tt), 1.65 V (ss_cold) and 2.05 V (ff_hot), because several collectors were
referred to the supply minus one VSG. I0 times the bare rppd's resistance
over absolute temperature came out 0.989 of its tt value at ss_cold and
1.019 at ff_hot, and I0 moved 1.1 % between 3.0 and 3.6 V at tt.

1. Causes
---------

The error in I0 R/T had four causes, listed with their size before the fix.

============================================  ==============================
Cause                                         Size
============================================  ==============================
Avalanche and Early effect on the ratio       most of the supply shift, part
side at 1.45 to 2.05 V collector-emitter      of the ff_hot error
Ohmic drop of a single-unit diode side,       about +-0.7 %
which acts as a negative series resistance
and moves with re between HBT corners
Emission coefficient temperature term of      -1.0 % at -40 C, +1.5 % at
the kit's npn13G2, so delta VBE grows faster  125 C
than T
Head resistance of a short series resistor,   about +-0.2 %
which does not follow the sheet corner
============================================  ==============================

2. Fix
------

The ratio side (now 8 to 64 units) sits behind an hv NMOS cascode whose gate
is a VGS plus VBE replica, and every other collector that saw the supply sits
behind a cascode too. A flat current of one P unit drops 3.1 mV across six
rppd of the PTAT resistor's own width under the diode side, which cancels the
emission coefficient slope and follows the resistor's head resistance at
every corner. The start-up detector senses through a cascode.

The startup bench now prints the largest VCE in the reference and I0 R/T
relative to tt, against a bare rppd of the PTAT resistor's size in the same
run. The following table gives its figures from ``signoff sim`` on the
schematic, both ramps alike.

=========  ========  =============  ========
Corner     iref_ua   vce_ref_max_v  i0rt_rel
=========  ========  =============  ========
tt         10.02     0.816          1.0000
ss_cold    7.18      0.862          1.0038
ff_hot     14.53     0.727          1.0036
=========  ========  =============  ========

I0 now moves 0.33 % between 3.0 and 3.6 V at tt, from channel-length
modulation of the P units. At the temperature crossings (slow process at
125 C, fast process at -40 C) I0 R/T is 0.991 and 1.010, outside 0.5 %, from
a process term of about 0.25 % that was not traced. These crossing figures
come from single runs outside CI.

The flat offset under the diode side was later removed, because the loops'
time constant is C n VT / I0 and a raw delta VBE already cancels n. The note
"Cutoff outside 40 to 60 MHz at the temperature crossings" gives the
reference that replaced it.
