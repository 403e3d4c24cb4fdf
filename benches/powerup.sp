gyrologfilter power-up from 0 V with self-heating on
* ----------------------------------------------------------------------------
* powerup.sp    supply ramp, self-heating on, then a full-swing step
* ----------------------------------------------------------------------------

.param vcm_in=1.5
.include $ROOT/benches/harness.inc
.include $ROOT/cells/gyrologfilter.spice

* Kit default restored after the harness, which turns self-heating off.
.param hbt_selft=1
.param supply_from=0

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* supply and enable from 0 V in 10 ns, half scale in, then half scale of
* the other sign from step_at
.param step_at=600n
venable  en_drive 0        pwl(0 0 10n {vdd})
vdrive   drive    0        pwl(0 0.2 {step_at} 0.2 {step_at + 1n} -0.2)

* Starts from the all-zero state of the ramp, with no operating point.
.option method=gear reltol=1e-4
.tran 0.1n 800n 0 0.5n uic

.control
set num_threads=1
save v(outp) v(outn) i(vsupply) v(xdut.xreference.xq_cg1.t) v(xdut.xvtoi.xq_a1.t) v(xdut.xvtoi.xq_b1.t)
run
let output = v(outp) - v(outn)

* levels before and after the step
meas tran level_v avg output from=500n to=595n
meas tran after_v avg output from=720n to=795n
meas tran idd_a avg i(vsupply) from=500n to=595n
let level_mv = level_v * 1000
let after_mv = after_v * 1000
let idd_ma = -idd_a * 1000
echo "level_mv = $&level_mv"
echo "after_mv = $&after_mv"
echo "idd_ma = $&idd_ma"

* power-up settling, to 1 % of full scale (0.32 mV at the output)
let error = abs(output - level_v) - 0.32e-3
meas tran settle_s when error=0 cross=last from=10n to=595n
let settle_ns = settle_s * 1e9
echo "settle_ns = $&settle_ns"

* step response
let span = level_v - after_v
meas tran low_v min output from=600n to=700n
let overshoot_pct = 100 * (after_v - low_v) / span
echo "overshoot_pct = $&overshoot_pct"
let upper = level_v - 0.1 * span
let lower = level_v - 0.9 * span
meas tran t10 when output=$&upper fall=1 from=600n
meas tran t90 when output=$&lower fall=1 from=600n
let fall_ns = (t90 - t10) * 1e9
echo "fall_ns = $&fall_ns"

* heating at the end of the step record
meas tran heat_cg1 max v(xdut.xreference.xq_cg1.t) from=700n to=800n
meas tran heat_vtoi max v(xdut.xvtoi.xq_a1.t) from=700n to=800n
echo "heat_cg1_k = $&heat_cg1"
echo "heat_vtoi_k = $&heat_vtoi"
wrdata powerup.txt output i(vsupply)
.endc

.end
