gyrologfilter mode change while awake
* ----------------------------------------------------------------------------
* mode.sp    wake in short range, sr falls, code takes its major carry
* ----------------------------------------------------------------------------

.param vcm_in=1.5
.include $ROOT/benches/harness.inc
.include $ROOT/cells/gyrologfilter.spice
.include $ROOT/benches/npn_nodes.inc

* hints for the enabled operating point, from a power-up ramp
.param supply_from=0
.include $ROOT/benches/op_hints.inc

* Pins 2 give code 31 and pins 61 code 32 (the decode inverts trim0 and
* trim2 to trim4), so the last change closes the 32 units of bit 5 in both
* slices and opens the 31 below.
.param sr=1 sr_next=0 trim=2 trim_next=61
.param wake=100n sr_at=700n trim_at=1300n

* en rises with a 1 ns edge. venable_op holds en high for the enabled
* operating point that gives the final value, then drops out. The bottom
* plates of open switches start at vss, as after a sleep.
venable  en_step  0        pwl(0 0 {wake} 0 {wake + 1n} {vdd})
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

save v(outp) v(outn) v(en) v(sr) v(trim5)
op
wrdata final.txt v(outp) v(outn)
alter venable_op dc = 0
tran 0.1n 1900n 0 0.5n
let output = v(outp) - v(outn)
wrdata mode.txt output v(en) v(sr) v(trim5)
source $ROOT/benches/npn_vce.ctl
.endc

.end
