gyrologfilter output noise density at a DC input
* ----------------------------------------------------------------------------
* noise_level.sp    output noise density at a DC input level
* ----------------------------------------------------------------------------

.param vcm_in=1.5
.param dc_level=0
.include $ROOT/benches/harness.inc
.include $ROOT/cells/gyrologfilter.spice

* dc_level is the DC input as a share of the 0.4 V full-scale peak
venable  en_drive 0        {vdd}
vdrive   drive    0        dc {0.4 * dc_level} ac 1

* KLU breaks .noise, so the default sparse solver stays.
.option method=gear reltol=1e-4

.control
set num_threads=1
op
ac lin 1 5meg 5meg
let response = v(outp) - v(outn)
wrdata gain.txt real(response) imag(response)
noise v(outp, outn) vdrive dec 20 10k 1g
setplot noise1
wrdata density.txt onoise_spectrum
.endc

.end
