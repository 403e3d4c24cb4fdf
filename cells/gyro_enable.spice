* ----------------------------------------------------------------------------
* gyro_enable.spice    power-down drivers from the enable input
* ----------------------------------------------------------------------------

.subckt gyro_enable vdd vss en pd pd_b

* input stage
* Small, to load the enable pin with about 10 fF only.
xmn1     en_b     en       vss      vss      sg13_hv_nmos w=2u l=0.45u ng=1
xmp1     en_b     en       vdd      vdd      sg13_hv_pmos w=4u l=0.45u ng=1

* predriver
* Sets the pd edge about one stage after pd_b, both well inside 1 ns.
xmn2     en_d     en_b     vss      vss      sg13_hv_nmos w=4u l=0.45u ng=2
xmp2     en_d     en_b     vdd      vdd      sg13_hv_pmos w=8u l=0.45u ng=2

* output drivers
* Sized for 1 pF of switch gates with edges under 1 ns.
xmn3     pd       en_d     vss      vss      sg13_hv_nmos w=16u l=0.45u ng=4
xmp3     pd       en_d     vdd      vdd      sg13_hv_pmos w=32u l=0.45u ng=8
xmn4     pd_b     en_b     vss      vss      sg13_hv_nmos w=16u l=0.45u ng=4
xmp4     pd_b     en_b     vdd      vdd      sg13_hv_pmos w=32u l=0.45u ng=8

.ends
