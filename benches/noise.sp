gyrologfilter output noise
* ----------------------------------------------------------------------------
* noise.sp    output noise against the full-scale tone
* ----------------------------------------------------------------------------

.param vcm_in=1.5
.include $ROOT/benches/harness.inc
.include $ROOT/cells/gyrologfilter.spice

.include $ROOT/benches/powerup.inc
vdrive   drive    0        dc 0 ac 1

* noise band, twice as wide in short range
.csparam noise_top={100meg * (1 + sr)}

* KLU breaks .noise, so the default sparse solver stays.
.option method=gear reltol=1e-4

.control
set num_threads=1
.include $ROOT/benches/powerup.ctl

* The hints' .save lines would leave the noise analysis nothing to keep.
save all
op
ac lin 1 5meg 5meg
let gain_tone = mag(v(outp) - v(outn))
let tone_rms = 0.4 / sqrt(2) * gain_tone
set tone_rms = $&tone_rms
noise v(outp, outn) vdrive dec 20 10k $&noise_top 1
setplot noise2
let dr_db = 20 * log10($tone_rms / onoise_total)
let noise_uv = onoise_total * 1e6
echo "noise_uv = $&noise_uv"
echo "dr_db = $&dr_db"
print all > contributors.txt
.endc

.end
