.. ---------------------------------------------------------------------------
.. core_extraction.rst    drawn core, cutoff and operating point
.. ---------------------------------------------------------------------------

Drawn core moved the cutoff and lost the operating point at ss_cold
===================================================================

gyro_core is drawn by layout/gyro_core.py and simulated in the filter as
Magic extracts it, capacitance only. With the capacitors trimmed on the
schematic, the first extracted core gave 45.12 MHz and Q 0.7131 at tt
(``signoff sim signoff/gyrologfilter.toml ac --corner tt --samples 0 --at
temp=27``). The same bench at ss_cold found no operating point.

1. Causes
---------

The schematic carried 10 fF of estimated wiring on each capacitor node and
13 fF on each chain node. Magic found far more, as the following table
shows for the first layout that was trimmed and for the final one.

==========  =========  ==============  ==============
Net         Estimated  First layout    Final layout
==========  =========  ==============  ==============
c1p, c1n    10 fF      428 and 410 fF  422 and 425 fF
c2p, c2n    10 fF      357 and 321 fF  367 and 380 fF
k nodes     13 fF      45 to 77 fF     43 to 78 fF
e nodes     13 fF      54 to 57 fF     44 to 51 fF
==========  =========  ==============  ==============

In the first layout about 96 fF of the C1 figure lay between c1p and c1n,
where the TopMetal2 straps of the two halves ran side by side, and the
tracks of a channel were in alphabetical order, so a + net and its - net
had different neighbours. Integrator 2's excess phase at 50 MHz rose from
1.66 degrees on the schematic to 2.11. The final layout mirrors the tracks
of every channel and the TopMetal2 straps about their middle, so that each
net of one half has the same neighbours as its partner, and puts a quiet
net between chain nodes. Its excess phase at 50 MHz is 1.29 degrees at tt.
A placement before either, with full-height straps and chain groups far
from them, had up to 190 fF on the k nodes.

Magic's netlist has no selft={hbt_selft} on its npn13G2 devices, so the
drawn core ran with the kit's self-heating while every schematic block had
it off. The operating point at ss_cold then stopped with 'timestep too
small' in the reference, as described in the failure note on the HBT
thermal nodes, and the run was stopped after 5.5 minutes.

2. Fixes
--------

layout/selft.py copies Magic's netlist to build/pex/gyro_core.spice with
selft={hbt_selft} on every npn13G2 and nothing else changed. Both
configurations name that file as the core's extracted netlist, and signoff
checks that it still matches the schematic. `make layout` writes the GDS,
extracts it and writes the copy. The deck of signoff/gyro_core.toml includes
the schematic blocks before the harness, because the last definition of
hbt_selft wins.

The capacitors were trimmed again on the extracted core. The following table
gives every attempt, each from one ac run at tt and 27 C. The first three
rows are on the schematic with its estimated wiring, the others on the
extracted core, first layout and then final layout.

=======  =======  =========================  ========  =======
C1 (um)  C2 (um)  Netlist                    f3db MHz  Q
=======  =======  =========================  ========  =======
28.5     27.15    schematic                  48.643    0.7044
28.505   27.055   schematic                  48.969    0.7069
28.555   27.105   schematic                  48.794    0.7068
28.555   27.105   extracted, self-heating    45.116    0.7131
26.95    25.885   extracted, self-heating    49.090    0.7070
27.135   26.06    extracted, self-heating    48.502    0.7069
27.04    25.97    extracted, self-heating    48.806    0.7070
27.04    25.97    extracted                  48.905    0.7094
26.97    26.0     extracted                  48.810    0.7071
26.97    26.0     extracted, final layout    48.748    0.7019
27.175   25.985   extracted, final layout    48.785    0.7070
=======  =======  =========================  ========  =======

On the first layout the trim gave 41.442 MHz (Q 0.7046) at ss_cold and
58.210 MHz (Q 0.7102) at ff_hot. The following table gives the final
layout at the three corners, from ``signoff run signoff/gyro_core.toml``.

=========  ========  =======  ===================
Corner     f3db MHz  Q        excess2 at 50 MHz
=========  ========  =======  ===================
tt         48.785    0.7070   1.29 deg
ss_cold    41.479    0.7057   1.54 deg
ff_hot     58.071    0.7086   1.09 deg
=========  ========  =======  ===================

The fast over slow ratio fell from 1.425 on the schematic to 1.400, because
the wiring does not follow the MIM corner. The crossings of the temperature
range and the mismatch samples were not run on the extracted core.

The other benches were run once at tt on the schematic after the unit
counts changed and once on the final extracted core, with vcm_in 1.35 V
where the row asks for it. The following table compares them.

==========================  ==========  ==============
Figure                      Schematic   Extracted core
==========================  ==========  ==============
pulse error_pct             2.99        3.31
pulse fit_error_pct         1.38        1.91
tone thd_dbc                -50.63      -50.13
tone vce_max_v              1.193       1.193
tone thd_mismatch_dbc       -29.68      -31.58
wake settle_ns              89.0        89.3
wake vce_max_v              1.284       1.303
==========================  ==========  ==============

The wake bench's VCE record held all 256 npn13G2 devices of the extracted
core, because every net of gyro_core is a port.
