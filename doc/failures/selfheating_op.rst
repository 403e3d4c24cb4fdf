.. ---------------------------------------------------------------------------
.. selfheating_op.rst    operating point with the kit's self-heating on
.. ---------------------------------------------------------------------------

No operating point at tt with the kit's self-heating on
========================================================

Every bench sets hbt_selft=0 after the cells (failure note on HBT thermal
nodes). With the kit's default self-heating (hbt_selft=1) the whole macro
finds no plain operating point at tt. The ac deck at tt with hbt_selft=1
after the harness failed dynamic gmin, true gmin and source stepping, and
the transient operating point stopped with 'timestep too small' on the
reference's cascode gate replica (xq_cg1). A user who instantiates the
macro with the kit's defaults meets this first.

1. Cause
--------

The same turn-on of the reference that stops some mismatch samples at
ss_cold (failure note on the ac mismatch samples). The thermal node of each
npn13G2 adds an unknown that follows the dissipated power, and during gmin
and source stepping ngspice reported that the kit's temperature limiting
function received NaN. The circuit itself is sound with self-heating on. The
supply and enable were ramped from 0 V in 10 ns at tt with hbt_selft=1
(800 ns, ``uic``, extracted core, no input), and the macro settled within
700 ns to the table below.

=============================  ==========
Figure                         Value
=============================  ==========
supply current                 2.348 mA
vbp0                           2.233 V
core_g                         1.724 V
outp and outn                  1.1844 V
hottest unit (V-to-I pair)     +0.515 K
xq_cg1                         +0.040 K
=============================  ==========

2. Attempts
-----------

Each attempt below was one plain operating point of the ac deck at tt with
hbt_selft=1, nominal models and the extracted core.

1. A .nodeset on core_g (1.75 V) inside gyro_ptat, so that the hint travels
   with the macro. Every stepping method failed and the transient operating
   point was stopped.
2. A .nodeset on core_g (1.75 V) and core_e (0.05 V) inside gyro_ptat, both
   independent of the supply. Dynamic gmin stepping failed, and the run was
   stopped after 3 minutes of true gmin stepping.
3. Hints on 34 nets (the reference, its bias lines and the capacitor
   nodes), taken from a power-up ramp of the same run. True gmin and source
   stepping failed, and the run was stopped in the transient operating
   point.
   ngspice's own transient operating point with a 10 ns supply ramp
   (``optran 1 1 1 0.5n 1u 10n``) failed too, on xq_cg1.

4. Hints on all 96 nets of the macro from a 300 ns power-up ramp in the
   same run, the form that the ac decks now take for the mismatch samples
   (benches/ac_selft.sp, which includes the ac bench's body). The operating
   point solved, and the ac analysis gave 48.665 MHz and Q 0.7078 at tt,
   against 48.753 MHz and Q 0.7087 with self-heating off (``make
   selfheating``).

A deck-level .nodeset on vbp0 (vdd - 1.07 V) and core_g (1.75 V) also solved
at tt, by dynamic gmin stepping, to the same state as the ramp (supply
current 2.3484 mA in both). The same two hints lost ss_cold mismatch sample
4, so they are not used.

3. How to simulate the macro
----------------------------

An operating point of the macro with self-heating on and no hints still
fails. A testbench must do one of the following:

- Set ``.param hbt_selft=0`` after the macro's cells, as every bench of the
  project does. The last definition of a parameter wins in ngspice. No unit
  carries more than about 40 uW, and the hottest unit rises by 0.515 K at
  tt, so the error in VBE is under 1 mV.
- Keep self-heating on and take .nodeset values for every net of the macro
  from the end of a supply ramp from 0 V with ``uic``, as the ac bench does
  (benches/op_hints.inc and benches/op_hints.ctl), or start a transient
  from that ramp in place of an operating point.

``make selfheating`` runs both forms at tt with self-heating on: the ac
bench with the ramp hints and benches/powerup.sp, a power-up from 0 V with
a half-scale input and a full-swing step at 600 ns. Its figures are in
doc/selfheating.txt. Self-heating on has been run at tt only.
