gyrologfilter full-scale tone
* ----------------------------------------------------------------------------
* tone.sp    THD, VCE and product hold at 5 MHz full scale
* ----------------------------------------------------------------------------

.param vcm_in=1.5
.param tone_level=1
.include $ROOT/benches/harness.inc
.include $ROOT/cells/gyrologfilter.spice
.include $ROOT/benches/npn_nodes.inc

.include $ROOT/benches/powerup.inc
* tone_level scales the 0.4 V full-scale peak
vdrive   drive    0        dc 0 sin(0 {0.4 * tone_level} 5meg)

.option method=gear reltol=1e-4

* Two periods after 200 ns of settling go to the FFT.
.control
set num_threads=1
.include $ROOT/benches/powerup.ctl

save v(outp) v(outn) v(drive)
save @q.xdut.xout.xq_p1.qnpn13g2[ic]
op
* x2+ at rest, from one of the 16 output copy units
let x2_rest = 16 * @q.xdut.xout.xq_p1.qnpn13g2[ic]
wrdata rest.txt v(outp) v(outn) v(xdut.c1p) v(xdut.c1n) v(xdut.c2p) v(xdut.c2n) x2_rest
tran 0.1n 620n 0 0.1n
wrdata tone.txt v(drive) v(outp) v(outn) v(xdut.c1p) v(xdut.c1n) v(xdut.c2p) v(xdut.c2n)
* damping sink line, which oscillated in one mismatch sample at ss_cold
wrdata bias.txt v(xdut.vbn0)
source $ROOT/benches/npn_vce.ctl
.endc

.end
