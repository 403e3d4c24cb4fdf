gyrologfilter differential response around the drawn core
* ----------------------------------------------------------------------------
* core_ac.sp    ac bench with every block but gyro_core as schematic
* ----------------------------------------------------------------------------

.param vcm_in=1.5
* The schematic blocks come before the harness, whose hbt_selft=0 must be
* the last definition.
.include $ROOT/cells/gyro_enable.spice
.include $ROOT/cells/gyro_ptat.spice
.include $ROOT/cells/gyro_vtoi.spice
.include $ROOT/cells/gyro_split.spice
.include $ROOT/cells/gyro_integ.spice
.include $ROOT/cells/gyro_out.spice
.include $ROOT/cells/gyrologfilter.spice
.include $ROOT/benches/harness.inc

venable  en_drive 0        {vdd}
vdrive   drive    0        dc 0 ac 1

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(outp) v(outn) v(xdut.c1p) v(xdut.c1n) v(xdut.c2p) v(xdut.c2n)
op
ac dec 40 100k 10g
let response = v(outp) - v(outn)
wrdata ac.txt real(response) imag(response)
* the two states as capacitor voltages, for the excess phase of integrator 2
let x1 = v(xdut.c1p) - v(xdut.c1n)
let x2 = v(xdut.c2p) - v(xdut.c2n)
wrdata states.txt real(x1) imag(x1) real(x2) imag(x2)
.endc

.end
