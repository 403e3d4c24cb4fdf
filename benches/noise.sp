gyrologfilter output noise
* ----------------------------------------------------------------------------
* noise.sp    output noise to 100 MHz against the full-scale tone
* ----------------------------------------------------------------------------

.param vcm_in=1.5
.include $ROOT/benches/harness.inc
.include $ROOT/cells/gyrologfilter.spice

venable  en_drive 0        {vdd}
vdrive   drive    0        dc 0 ac 1

* KLU breaks .noise, so the default sparse solver stays.
.option method=gear reltol=1e-4

.control
set num_threads=1
op
ac lin 1 5meg 5meg
let gain_tone = mag(v(outp) - v(outn))
let tone_rms = 0.4 / sqrt(2) * gain_tone
set tone_rms = $&tone_rms
noise v(outp, outn) vdrive dec 20 10k 100meg 1
setplot noise2
let dr_db = 20 * log10($tone_rms / onoise_total)
let noise_uv = onoise_total * 1e6
echo "noise_uv = $&noise_uv"
echo "dr_db = $&dr_db"
print all > contributors.txt
.endc

.end
