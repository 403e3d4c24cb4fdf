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
shows for the layout that was finally trimmed.

============================  =============  ====================
Net                           Estimated      Extracted (total)
============================  =============  ====================
c1p, c1n                      10 fF          about 430 fF
c2p, c2n                      10 fF          about 360 fF
k nodes                       13 fF          45 to 77 fF
e nodes                       13 fF          54 to 57 fF
============================  =============  ====================

About 96 fF of the C1 figure lies between c1p and c1n, where the TopMetal2
straps of the two halves run side by side over the array. The chain node
loads raised integrator 2's excess phase at 50 MHz from 1.66 to 2.11
degrees. A first placement with full-height straps and chain groups far from
them had up to 190 fF on the k nodes, and was changed before any trim.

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
extracted core.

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
=======  =======  =========================  ========  =======

The following table gives the last trim at the three corners, at each
corner's own temperature (``signoff sim signoff/gyrologfilter.toml ac
--corner C --samples 0 --at temp=T``, extracted core).

=========  ========  =======  ===================
Corner     f3db MHz  Q        excess2 at 50 MHz
=========  ========  =======  ===================
tt         48.810    0.7071   2.16 deg
ss_cold    41.442    0.7046   2.42 deg
ff_hot     58.210    0.7102   1.95 deg
=========  ========  =======  ===================

The fast over slow ratio fell from 1.425 on the schematic to 1.405, because
the wiring does not follow the MIM corner. The crossings of the
temperature range were not run on the extracted core.
