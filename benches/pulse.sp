gyrologfilter full-scale lidar pulse
* ----------------------------------------------------------------------------
* pulse.sp    4 ns Gaussian pulse against the linear responses
* ----------------------------------------------------------------------------

.param vcm_in=1.5
.param pulse_at=20n
.param pulse_sigma={4n / 2.35482}
.include $ROOT/benches/harness.inc
.include $ROOT/cells/gyrologfilter.spice

venable  en_drive 0        {vdd}
bpulse   pulse    0        v = 0.4 * exp(-0.5 * pow((time - pulse_at) / pulse_sigma, 2))
vdrive   drive    pulse    dc 0 ac 1

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(outp) v(outn) v(drive)
ac dec 40 100k 20g
let response = v(outp) - v(outn)
wrdata ac.txt real(response) imag(response)
* 50 ns after the pulse the response is under 0.01% of its peak.
tran 10p 70n 0 25p
let output = v(outp) - v(outn)
wrdata pulse.txt v(drive) output
.endc

.end
