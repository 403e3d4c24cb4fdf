gyrologfilter differential small-signal response
* ----------------------------------------------------------------------------
* ac.sp    cutoff, peaking and Q of the whole filter
* ----------------------------------------------------------------------------

.param vcm_in=1.5
.include $ROOT/benches/harness.inc
.include $ROOT/cells/gyrologfilter.spice

venable  en_drive 0        {vdd}
vdrive   drive    0        dc 0 ac 1

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(outp) v(outn)
op
ac dec 40 100k 10g
let response = v(outp) - v(outn)
wrdata ac.txt real(response) imag(response)
.endc

.end
