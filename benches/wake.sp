gyrologfilter wake-up from sleep
* ----------------------------------------------------------------------------
* wake.sp    two wake-ups around a short sleep, half-scale input
* ----------------------------------------------------------------------------

.param vcm_in=1.5
.param wake1=100n sleep=700n wake2=1700n
.include $ROOT/benches/harness.inc
.include $ROOT/cells/gyrologfilter.spice
.include $ROOT/benches/npn_nodes.inc

* hints for the enabled operating point, from a power-up ramp
.param supply_from=0
.include $ROOT/benches/op_hints.inc

* en rises and falls with 1 ns edges. venable_op holds en high for the
* enabled operating point that gives the final value, then drops out.
venable  en_step  0        pwl(0 0 {wake1} 0 {wake1 + 1n} {vdd} {sleep} {vdd}
+                              {sleep + 1n} 0 {wake2} 0 {wake2 + 1n} {vdd})
venable_op en_drive en_step  dc {vdd}
vdrive   drive    0        dc 0.2

.option method=gear reltol=1e-4

.control
set num_threads=1

* Power-up ramp, en rising with venable_op off, then hints from its last
* point. With the bank in place the plain enabled operating point lost the
* reference's turn-on at tt.
alter venable_op dc = 0
tran 0.2n 300n 0 0.5n uic
.include $ROOT/benches/op_hints.ctl
alterparam supply_from = 1
reset

save v(outp) v(outn) v(en)
op
wrdata final.txt v(outp) v(outn)
alter venable_op dc = 0
tran 0.1n 2300n 0 0.5n
let output = v(outp) - v(outn)
wrdata wake.txt output v(en)
source $ROOT/benches/npn_vce.ctl
.endc

.end
