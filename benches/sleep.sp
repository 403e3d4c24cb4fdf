gyrologfilter power-down current
* ----------------------------------------------------------------------------
* sleep.sp    supply current after enable falls
* ----------------------------------------------------------------------------

.param vcm_in=1.5
.include $ROOT/benches/harness.inc
.include $ROOT/cells/gyrologfilter.spice

* The filter runs first, so charge left by operation shows up here.
venable  en_drive 0        pwl(0 {vdd} 50n {vdd} 51n 0)
vdrive   drive    0        dc 0.2

.option method=gear reltol=1e-4

.control
set num_threads=1
save i(vsupply)
tran 1n 3000n 0 5n
meas tran ipd_avg avg i(vsupply) from=2500n to=3000n
let ipd_ua = -ipd_avg * 1e6
echo "ipd_ua = $&ipd_ua"
.endc

.end
