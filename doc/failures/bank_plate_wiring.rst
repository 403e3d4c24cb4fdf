.. ---------------------------------------------------------------------------
.. bank_plate_wiring.rst    bank bottom-plate wiring and short range
.. ---------------------------------------------------------------------------

Short range at 76.6 MHz from the bank's bottom-plate wiring
===========================================================

The first drawn bank (776 units of 32 fF, 18 fixed units in slice A and 50
in slice B) passed DRC and LVS, but the drawn core's ac bench at tt gave
45.56 MHz in long range and 76.63 MHz in short range
(``signoff sim signoff/gyro_core.toml ac --corner tt``, extracted core).

Cause. Every unit reached its bus through its own Metal4 track, which ran
under the Metal5 bottom plates of the other units in its row, and all 52
buses shared one channel. The extraction put 5.8 to 9.6 fF of wiring on
each switched unit's bottom plate (p1p_bf 291 fF, p1p_b5 308 fF). An open
switch leaves that wiring in series with its units, so open slice B kept
about 0.75 pF on each node in short range against about 0.2 pF in the
plan, and no unit counts could reach 100 MHz. The node nets also grew from
421 to 589 fF.

Fix. Each group of a node now fills its quadrant as one piece whose Metal5
bottom plates are joined plate to plate, with a single stub or row-gap
track to its bus, and the states keep their node straps apart. The plate
wiring fell to 1.5 to 1.9 fF a unit for the large groups and 2.2 to 4.3 fF
for bits 0 to 2, slice B's total to 0.21 pF a node and c1p to 489 fF, and
short range rose to 86.46 MHz at tt with the same units. The units were
then resized from that extraction (failure note on the bank's unswitched
capacitance).
