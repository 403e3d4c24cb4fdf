* ----------------------------------------------------------------------------
* powerup.ctl    power-up ramp, then hints from its last point
* ----------------------------------------------------------------------------
* signoff reads the hint commands into the control block, as it does any
* .include.
tran 0.2n 300n 0 0.5n uic
.include $ROOT/benches/op_hints.ctl
alterparam supply_from = 1
reset
