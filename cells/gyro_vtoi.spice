* ----------------------------------------------------------------------------
* gyro_vtoi.spice    degenerated differential V-to-I, class A
* ----------------------------------------------------------------------------

* Self-heating of every npn13G2 is on unless a testbench sets hbt_selft=0.
.param hbt_selft=1

.subckt gyro_vtoi vdd vss pd pd_b inp inn ia ib vbpq

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------

* four units a side, 55 uA each at rest
xq_a1    col_a    inp      emit_a   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_a2    col_a    inp      emit_a   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_a3    col_a    inp      emit_a   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_a4    col_a    inp      emit_a   vss      npn13G2 Nx=1 selft={hbt_selft}

xq_b1    col_b    inn      emit_b   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_b2    col_b    inn      emit_b   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_b3    col_b    inn      emit_b   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_b4    col_b    inn      emit_b   vss      npn13G2 Nx=1 selft={hbt_selft}

* degeneration, set for 400 uA/V at the K nodes
xr_da    emit_a   emit_m   vss               rppd w=2u l=19.7u
xr_db    emit_m   emit_b   vss               rppd w=2u l=19.7u

* bleed, 100 uA a side
* Ten flat P units feed each collector, so the pair runs at 220 uA while
* the outputs and the splitter mirrors carry 120 uA. The third harmonic
* of the pair falls with the cube of its current.
xmp_la   col_a    bleed_g  vdd      vdd      sg13_hv_pmos w=80u l=2u ng=20
xmp_lb   col_b    bleed_g  vdd      vdd      sg13_hv_pmos w=80u l=2u ng=20

* bleed gate, one tail unit into two P units
* The bleed is slaved to the tail, so it cannot lift the collectors to
* 2.7 V while the tail gate is still charging at wake-up.
xmn_bs   bleed_g  tail_g   vss      vss      sg13_hv_nmos w=10u l=1u ng=1
xmp_bs   bleed_g  bleed_g  vdd      vdd      sg13_hv_pmos w=16u l=2u ng=4

* ----------------------------------------------------------------------------
* Tail currents
* ----------------------------------------------------------------------------

* two flat P units into one tail unit
xmp_tr   tail_g   vbpq     vdd      vdd      sg13_hv_pmos w=16u l=2u ng=4
xmn_tr   tail_g   tail_g   vss      vss      sg13_hv_nmos w=10u l=1u ng=1

* eleven tail units, 220 uA a side
* Wide, so the tail stays saturated with the emitter at 0.3 V (1.35 V
* input common mode less a 0.2 V swing at ss_cold).
xmn_ta   emit_a   tail_g   vss      vss      sg13_hv_nmos w=110u l=1u ng=11
xmn_tb   emit_b   tail_g   vss      vss      sg13_hv_nmos w=110u l=1u ng=11

* ----------------------------------------------------------------------------
* Output cascodes
* ----------------------------------------------------------------------------

* The emitters follow the input common mode, so the cascode gate is the
* sensed common mode lifted by one PMOS VSG and a resistor drop. The
* collectors then sit a fixed VCE above the emitters at 1.35 and 1.65 V.

* common mode sense, light load on 100 ohm
xr_sa    inp      cm       vss               rppd w=1u l=100u
xr_sb    inn      cm       vss               rppd w=1u l=100u

* one flat P unit through the lift resistor
xmp_lf   cas_g    vbpq     vdd      vdd      sg13_hv_pmos w=8u l=2u ng=2
* 0.05 V at 10 uA
xr_lf    cas_g    lift     vss               rppd w=1u l=18u
* level follower, VSG near the cascode VGS
xmp_fl   lift     cm       vss      vdd      sg13_hv_pmos w=4u l=0.5u ng=1

* 24 uA per 4 um at rest
xmn_ca   ia       cas_g    col_a    vss      sg13_hv_nmos w=20u l=0.5u ng=4
xmn_cb   ib       cas_g    col_b    vss      sg13_hv_nmos w=20u l=0.5u ng=4

* ----------------------------------------------------------------------------
* Power-down switches
* ----------------------------------------------------------------------------

* small, idle nodes only
xmp_s0   bleed_g  pd_b     vdd      vdd      sg13_hv_pmos w=1u l=0.45u ng=1
xmn_s1   tail_g   pd       vss      vss      sg13_hv_nmos w=1u l=0.45u ng=1
xmn_s2   cas_g    pd       vss      vss      sg13_hv_nmos w=1u l=0.45u ng=1

* In sleep the collectors are tied to the sensed common mode. Wide, because
* at sleep entry the splitter diodes jump to vdd and kick the collectors up
* through the cascodes (2.6 V at ss_cold with a 1 um switch).
xmn_s3   col_a    pd       cm       vss      sg13_hv_nmos w=8u l=0.45u ng=2
xmn_s4   col_b    pd       cm       vss      sg13_hv_nmos w=8u l=0.45u ng=2

.ends
