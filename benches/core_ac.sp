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
.include $ROOT/cells/gyro_trim.spice
.include $ROOT/cells/gyrologfilter.spice
.include $ROOT/benches/harness.inc

.include $ROOT/benches/ac_body.inc

.end
