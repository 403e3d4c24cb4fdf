* ----------------------------------------------------------------------------
* ac_body.inc    drive, probes and analysis shared by the ac decks
* ----------------------------------------------------------------------------

.include $ROOT/benches/powerup.inc
vdrive   drive    0        dc 0 ac 1

* I0 and capacitor probes
* A P unit of the I0 line with its drain held at the x1 chain's K node
* carries I0/4, and one x1 capacitor unit carries C/4. Both sit outside the
* macro and load nothing in it.
xunit    unit_d   xdut.vbp0 vdd     vdd      sg13_hv_pmos w=8u l=2u ng=2
eunit    unit_d   0        xdut.k1p 0        1
xcunit   cunit    0                          cap_cmim w=27.9u l=27.9u
vcunit   cunit    0        dc 0 ac 1

.option method=gear reltol=1e-4

.control
set num_threads=1

.include $ROOT/benches/powerup.ctl

* Saved after the reset, because a trial run lost the probes across it.
save v(outp) v(outn) v(xdut.c1p) v(xdut.c1n) v(xdut.c2p) v(xdut.c2n) i(eunit) i(vcunit)
op
wrdata unit.txt i(eunit)
ac dec 40 100k 10g
let response = v(outp) - v(outn)
wrdata ac.txt real(response) imag(response)
* the two states as capacitor voltages, for the excess phase of integrator 2
let x1 = v(xdut.c1p) - v(xdut.c1n)
let x2 = v(xdut.c2p) - v(xdut.c2n)
wrdata states.txt real(x1) imag(x1) real(x2) imag(x2)
wrdata cunit.txt real(i(vcunit)) imag(i(vcunit))
.endc
