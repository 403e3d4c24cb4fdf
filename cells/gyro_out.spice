* ----------------------------------------------------------------------------
* gyro_out.spice    x2 pair difference into the ADC driver load
* ----------------------------------------------------------------------------

* Self-heating of every npn13G2 is on unless a testbench sets hbt_selft=0.
.param hbt_selft=1

.subckt gyro_out vdd vss pd x2p x2n outp outn vbpq

* ----------------------------------------------------------------------------
* x2 copies
* ----------------------------------------------------------------------------

* x2+ copy, sinks from outn
* 16 units, the same as the readout on the capacitor node
xq_p1    tail_n   x2p      vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_p2    tail_n   x2p      vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_p3    tail_n   x2p      vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_p4    tail_n   x2p      vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_p5    tail_n   x2p      vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_p6    tail_n   x2p      vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_p7    tail_n   x2p      vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_p8    tail_n   x2p      vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_p9    tail_n   x2p      vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_p10   tail_n   x2p      vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_p11   tail_n   x2p      vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_p12   tail_n   x2p      vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_p13   tail_n   x2p      vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_p14   tail_n   x2p      vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_p15   tail_n   x2p      vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_p16   tail_n   x2p      vss      vss      npn13G2 Nx=1 selft={hbt_selft}

* x2- copy, sinks from outp
xq_n1    tail_p   x2n      vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_n2    tail_p   x2n      vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_n3    tail_p   x2n      vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_n4    tail_p   x2n      vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_n5    tail_p   x2n      vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_n6    tail_p   x2n      vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_n7    tail_p   x2n      vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_n8    tail_p   x2n      vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_n9    tail_p   x2n      vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_n10   tail_p   x2n      vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_n11   tail_p   x2n      vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_n12   tail_p   x2n      vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_n13   tail_p   x2n      vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_n14   tail_p   x2n      vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_n15   tail_p   x2n      vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_n16   tail_p   x2n      vss      vss      npn13G2 Nx=1 selft={hbt_selft}

* ----------------------------------------------------------------------------
* Cascodes
* ----------------------------------------------------------------------------

* Common-base npn13G2, not hv NMOS. An hv NMOS cascode on vcn1 gave 160 ps of
* delay at 50 MHz, against 73 ps for these without boost and cross capacitors.
* The collectors sit on the output, which never rises above the 1.2 V load
* common mode, so they need no hv cascode of their own.
* two units, about 40 uA each at rest
xq_cn1   outn     cas_b    tail_n   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cn2   outn     cas_b    tail_n   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cp1   outp     cas_b    tail_p   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cp2   outp     cas_b    tail_p   vss      npn13G2 Nx=1 selft={hbt_selft}

* boost sinks
* 40 uA more through each cascode halves its emitter resistance. The sinks
* are hv NMOS because npn units at this density would add as much collector
* capacitance as the copies. The output common mode drops by 8 mV.
xmn_bn1  tail_n   boost_g  vss      vss      sg13_hv_nmos w=2u l=1u ng=1
xmn_bn2  tail_n   boost_g  vss      vss      sg13_hv_nmos w=2u l=1u ng=1
xmn_bn3  tail_n   boost_g  vss      vss      sg13_hv_nmos w=2u l=1u ng=1
xmn_bn4  tail_n   boost_g  vss      vss      sg13_hv_nmos w=2u l=1u ng=1
xmn_bp1  tail_p   boost_g  vss      vss      sg13_hv_nmos w=2u l=1u ng=1
xmn_bp2  tail_p   boost_g  vss      vss      sg13_hv_nmos w=2u l=1u ng=1
xmn_bp3  tail_p   boost_g  vss      vss      sg13_hv_nmos w=2u l=1u ng=1
xmn_bp4  tail_p   boost_g  vss      vss      sg13_hv_nmos w=2u l=1u ng=1

* boost reference, one flat P unit
xmp_br   boost_g  vbpq     vdd      vdd      sg13_hv_pmos w=8u l=2u ng=2
xmn_br   boost_g  boost_g  vss      vss      sg13_hv_nmos w=2u l=1u ng=1

* cross capacitors
* Each takes the opposite half's base to this output. The copies' own
* collector-base capacitance and the cascode node delay the output by 57 ps
* at tt, and this lead brings the stage to 16 to 18 ps at every corner. It
* raises the load on each x2 node from about 90 fF to 140 to 160 fF, and MIM
* is used so that this load tracks the integrating capacitor.
xc_xn    outn     x2n                        cap_cmim w=7.5u l=7.5u
xc_xp    outp     x2p                        cap_cmim w=7.5u l=7.5u

* ----------------------------------------------------------------------------
* Cascode base
* ----------------------------------------------------------------------------

* Two VBE at 2.5 uA per unit, below the cascode's own density, so the copies
* sit at 0.4 to 0.75 V and the cascodes keep at least 0.45 V under the 1.2 V
* load common mode.
xmp_cb   cas_b    vbpq     vdd      vdd      sg13_hv_pmos w=8u l=2u ng=2
xq_bu1   cas_b    cas_b    cas_m    vss      npn13G2 Nx=1 selft={hbt_selft}
xq_bu2   cas_b    cas_b    cas_m    vss      npn13G2 Nx=1 selft={hbt_selft}
xq_bu3   cas_b    cas_b    cas_m    vss      npn13G2 Nx=1 selft={hbt_selft}
xq_bu4   cas_b    cas_b    cas_m    vss      npn13G2 Nx=1 selft={hbt_selft}
xq_bl1   cas_m    cas_m    vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_bl2   cas_m    cas_m    vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_bl3   cas_m    cas_m    vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_bl4   cas_m    cas_m    vss      vss      npn13G2 Nx=1 selft={hbt_selft}

* ----------------------------------------------------------------------------
* Power-down switches
* ----------------------------------------------------------------------------

* x2p and x2n are left to the integrator, which grounds them in sleep.
xmn_s1   cas_b    pd       vss      vss      sg13_hv_nmos w=1u l=0.45u ng=1
xmn_s2   boost_g  pd       vss      vss      sg13_hv_nmos w=1u l=0.45u ng=1
* Tails held low in sleep, so the cascodes see the 1.2 V load and no more.
xmn_s3   tail_n   pd       vss      vss      sg13_hv_nmos w=1u l=0.45u ng=1
xmn_s4   tail_p   pd       vss      vss      sg13_hv_nmos w=1u l=0.45u ng=1

.ends
