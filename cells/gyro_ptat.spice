* ----------------------------------------------------------------------------
* gyro_ptat.spice    PTAT and flat bias lines with start-up
* ----------------------------------------------------------------------------

* Self-heating of every npn13G2 is on unless a testbench sets hbt_selft=0.
.param hbt_selft=1

.subckt gyro_ptat vdd vss pd pd_b vbp0 vbpq vbn0 vbnq vcn vcn1

* ----------------------------------------------------------------------------
* PTAT core
* ----------------------------------------------------------------------------

* mirror, four P units a side at 40 uA
* Unit devices, so vbp0 gives 10 uA in every P unit. The diode sits on the
* degenerated side, which keeps the positive loop gain at 1/(1+ln 8).
xmp_cd1  vbp0     vbp0     vdd      vdd      sg13_hv_pmos w=8u l=2u ng=2
xmp_cd2  vbp0     vbp0     vdd      vdd      sg13_hv_pmos w=8u l=2u ng=2
xmp_cd3  vbp0     vbp0     vdd      vdd      sg13_hv_pmos w=8u l=2u ng=2
xmp_cd4  vbp0     vbp0     vdd      vdd      sg13_hv_pmos w=8u l=2u ng=2
xmp_cm1  core_b   vbp0     vdd      vdd      sg13_hv_pmos w=8u l=2u ng=2
xmp_cm2  core_b   vbp0     vdd      vdd      sg13_hv_pmos w=8u l=2u ng=2
xmp_cm3  core_b   vbp0     vdd      vdd      sg13_hv_pmos w=8u l=2u ng=2
xmp_cm4  core_b   vbp0     vdd      vdd      sg13_hv_pmos w=8u l=2u ng=2

* ratio side cascode
* Holds the 64 collectors near one VBE, level with the diode side, so that
* neither avalanche nor Early effect skews the ratio at high supply.
xmn_cc   vbp0     core_g   core_c   vss      sg13_hv_nmos w=4u l=0.5u ng=1

* cascode gate, VGS and VBE at the cascode's own densities
xmp_cg   core_g   vbp0     vdd      vdd      sg13_hv_pmos w=8u l=2u ng=2
xmn_cg   core_g   core_g   cg_s     vss      sg13_hv_nmos w=1u l=0.5u ng=1
xq_cg1   cg_s     cg_s     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cg2   cg_s     cg_s     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
* Slows the cascode gate at wake, where the fast ramp had stopped the
* simulator in this replica.
xc_cg    core_g   vss                        cap_cmim w=8u l=8u

* delta VBE pair, 8 to 64 units
* Eight units on the diode side keep its ohmic drop near 0.15 mV, because
* the emitter resistance of npn13G2 moves by a quarter between HBT corners.
xq_d1    core_b   core_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d2    core_b   core_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d3    core_b   core_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d4    core_b   core_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d5    core_b   core_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d6    core_b   core_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d7    core_b   core_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_d8    core_b   core_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r01   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r02   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r03   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r04   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r05   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r06   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r07   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r08   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r09   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r10   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r11   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r12   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r13   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r14   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r15   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r16   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r17   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r18   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r19   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r20   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r21   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r22   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r23   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r24   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r25   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r26   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r27   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r28   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r29   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r30   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r31   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r32   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r33   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r34   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r35   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r36   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r37   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r38   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r39   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r40   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r41   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r42   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r43   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r44   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r45   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r46   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r47   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r48   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r49   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r50   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r51   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r52   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r53   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r54   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r55   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r56   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r57   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r58   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r59   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r60   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r61   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r62   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r63   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}
xq_r64   core_c   core_b   core_e   vss      npn13G2 Nx=1 selft={hbt_selft}

* PTAT resistor and offset
* One flat P unit drives about 1.8 mV into the foot of the PTAT resistor,
* which subtracts from delta VBE and tilts I0 R/T up with temperature. That
* tilt cancels the rise of rppd (+170 ppm/K) and the fall of the loops' own
* fc/(I0/(2 pi C VT)). The foot is ten rppd of the resistor's own shape,
* so the offset and both parts of R track at every resistor corner.
xr_ptat  core_e   core_s   vss               rppd w=2u l=8.74u
xr_s1    core_s   vss      vss               rppd w=2u l=13.4u
xr_s2    core_s   vss      vss               rppd w=2u l=13.4u
xr_s3    core_s   vss      vss               rppd w=2u l=13.4u
xr_s4    core_s   vss      vss               rppd w=2u l=13.4u
xr_s5    core_s   vss      vss               rppd w=2u l=13.4u
xr_s6    core_s   vss      vss               rppd w=2u l=13.4u
xr_s7    core_s   vss      vss               rppd w=2u l=13.4u
xr_s8    core_s   vss      vss               rppd w=2u l=13.4u
xr_s9    core_s   vss      vss               rppd w=2u l=13.4u
xr_s10   core_s   vss      vss               rppd w=2u l=13.4u
xmp_nx   core_s   vbpq     vdd      vdd      sg13_hv_pmos w=8u l=2u ng=2

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* A weak pull-up raises the kick gate while the core is idle, and the core
* current pulls it back down through the detector. No capacitor is used, so
* the kick repeats at every wake and during every supply ramp.
* long and narrow, about 2 uA against the 10 uA detector
xmp_su   su_g     pd       vdd      vdd      sg13_hv_pmos w=0.5u l=12u ng=1
* detector, a quarter of the diode side
* The detector saturates once the kick is off, and its base current is
* taken from the diode side. Two units and a weak pull-up keep that error
* under 0.2 % of I0 at 125 C, where four had given 0.4 %.
* It senses through a cascode on core_g, so it releases the kick only once
* the ratio side conducts too. Sensing the diode side alone let the kick
* cycle on a slow ramp while the ratio side was still starved.
xmn_sd   su_g     core_g   su_c     vss      sg13_hv_nmos w=1u l=0.5u ng=1
xq_su1   su_c     core_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_su2   su_c     core_b   vss      vss      npn13G2 Nx=1 selft={hbt_selft}
* kick, small to limit the start-up surge
xmn_su   vbp0     su_g     vss      vss      sg13_hv_nmos w=1u l=1u ng=1

* ----------------------------------------------------------------------------
* Flat line
* ----------------------------------------------------------------------------

* line diode, four P units at 40 uA
xmp_qd1  vbpq     vbpq     vdd      vdd      sg13_hv_pmos w=8u l=2u ng=2
xmp_qd2  vbpq     vbpq     vdd      vdd      sg13_hv_pmos w=8u l=2u ng=2
xmp_qd3  vbpq     vbpq     vdd      vdd      sg13_hv_pmos w=8u l=2u ng=2
xmp_qd4  vbpq     vbpq     vdd      vdd      sg13_hv_pmos w=8u l=2u ng=2

* PTAT share, N units below a cascode
* The share also starts the VBE loop, which has an idle state of its own.
* Its cascode gate comes from the PTAT side, so the flat line needs nothing
* of its own to start.
xmn_ql   vbpq     core_g   qp_c     vss      sg13_hv_nmos w=1u l=0.5u ng=1
xq_qp1   qp_c     vbn0     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_qp2   qp_c     vbn0     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_qp3   qp_c     vbn0     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_qp4   qp_c     vbn0     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_qp5   qp_c     vbn0     vss      vss      npn13G2 Nx=1 selft={hbt_selft}

* VBE loop
* Two P units feed the VBE device, and the follower puts its VBE on the
* resistor and returns that current to the line diode. Both collectors sit
* behind cascodes, because the VBE device would otherwise see two VBE.
xmp_vb1  vbe_c    vbpq     vdd      vdd      sg13_hv_pmos w=8u l=2u ng=2
xmp_vb2  vbe_c    vbpq     vdd      vdd      sg13_hv_pmos w=8u l=2u ng=2
xmn_vc   vbe_c    core_g   vbe_m    vss      sg13_hv_nmos w=2u l=0.5u ng=1
xq_vb    vbe_m    vbe_b    vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xmn_vh   vbpq     vcn      vf_h     vss      sg13_hv_nmos w=4u l=0.5u ng=1
xq_vf    vf_h     vbe_c    vbe_b    vss      npn13G2 Nx=1 selft={hbt_selft}
* Slows the loop turn-on, which is regenerative near 1.2 V during a slow ramp.
xc_vb    vbe_c    vss                        cap_cmim w=8u l=8u
* VBE over about 27 uA, trimmed for the flattest sum
xr_vbe   vbe_b    vss      vss               rppd w=1u l=107u

* ----------------------------------------------------------------------------
* NPN base lines
* ----------------------------------------------------------------------------

* PTAT reference, two P units into eight N units
xmp_nr1  n0_c     vbp0     vdd      vdd      sg13_hv_pmos w=8u l=2u ng=2
xmp_nr2  n0_c     vbp0     vdd      vdd      sg13_hv_pmos w=8u l=2u ng=2
xmn_nc   n0_c     core_g   n0_s     vss      sg13_hv_nmos w=2u l=0.5u ng=1
* Dominant pole of the helper loop. Without it the loop crossed 1 near
* 1.2 GHz with no phase margin, behind the pole of the loaded base line.
* It returns to the follower's collector, not to vss, so that the base is
* lifted with the collector at wake. Returned to vss it delayed vbn0 and put
* the follower at 1.82 V VCE (wake bench, ss_cold).
xc_n0    n0_c     n0_h                       cap_cmim w=26u l=26u
xq_nr1   n0_s     vbn0     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_nr2   n0_s     vbn0     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_nr3   n0_s     vbn0     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_nr4   n0_s     vbn0     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_nr5   n0_s     vbn0     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_nr6   n0_s     vbn0     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_nr7   n0_s     vbn0     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_nr8   n0_s     vbn0     vss      vss      npn13G2 Nx=1 selft={hbt_selft}

* beta helper
* Twenty-four diode units load the emitter with 60 uA that tracks the line.
* The helper's base current, three times what eight units would draw, takes
* about 3/beta from the N units, so the damping sinks fall where beta is low
* and hold Q level from fast to slow HBTs. The collector returns to vdd
* through a cascode on two VBE.
xmn_nh   vdd      core_g2  n0_h     vss      sg13_hv_nmos w=8u l=0.5u ng=2
xq_nf    n0_h     n0_c     vbn0     vss      npn13G2 Nx=1 selft={hbt_selft}
xq_nl1   vbn0     vbn0     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_nl2   vbn0     vbn0     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_nl3   vbn0     vbn0     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_nl4   vbn0     vbn0     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_nl5   vbn0     vbn0     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_nl6   vbn0     vbn0     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_nl7   vbn0     vbn0     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_nl8   vbn0     vbn0     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_nl9   vbn0     vbn0     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_nl10  vbn0     vbn0     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_nl11  vbn0     vbn0     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_nl12  vbn0     vbn0     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_nl13  vbn0     vbn0     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_nl14  vbn0     vbn0     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_nl15  vbn0     vbn0     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_nl16  vbn0     vbn0     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_nl17  vbn0     vbn0     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_nl18  vbn0     vbn0     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_nl19  vbn0     vbn0     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_nl20  vbn0     vbn0     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_nl21  vbn0     vbn0     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_nl22  vbn0     vbn0     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_nl23  vbn0     vbn0     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_nl24  vbn0     vbn0     vss      vss      npn13G2 Nx=1 selft={hbt_selft}

* helper cascode gate, two VBE
* Taken from vbp0, since a gate from the flat side would wait for vbn0.
xmp_g2   core_g2  vbp0     vdd      vdd      sg13_hv_pmos w=8u l=2u ng=2
xmn_g2   core_g2  core_g2  g2_s     vss      sg13_hv_nmos w=4u l=0.5u ng=1
xq_g2u1  g2_s     g2_s     g2_m     vss      npn13G2 Nx=1 selft={hbt_selft}
xq_g2u2  g2_s     g2_s     g2_m     vss      npn13G2 Nx=1 selft={hbt_selft}
xq_g2l1  g2_m     g2_m     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_g2l2  g2_m     g2_m     vss      vss      npn13G2 Nx=1 selft={hbt_selft}

* flat reference, same arrangement from vbpq and the flat cascode lines
xmp_qr1  nq_c     vbpq     vdd      vdd      sg13_hv_pmos w=8u l=2u ng=2
xmp_qr2  nq_c     vbpq     vdd      vdd      sg13_hv_pmos w=8u l=2u ng=2
xmn_qc   nq_c     vcn1     nq_s     vss      sg13_hv_nmos w=8u l=0.5u ng=2
* dominant pole of the helper loop, as on n0_c
xc_nq    nq_c     nq_h                       cap_cmim w=26u l=26u
xq_qr1   nq_s     vbnq     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_qr2   nq_s     vbnq     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_qr3   nq_s     vbnq     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_qr4   nq_s     vbnq     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_qr5   nq_s     vbnq     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_qr6   nq_s     vbnq     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_qr7   nq_s     vbnq     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_qr8   nq_s     vbnq     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xmn_qh   vdd      vcn      nq_h     vss      sg13_hv_nmos w=4u l=0.5u ng=1
xq_qf    nq_h     nq_c     vbnq     vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ql1   vbnq     vbnq     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ql2   vbnq     vbnq     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ql3   vbnq     vbnq     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ql4   vbnq     vbnq     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ql5   vbnq     vbnq     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ql6   vbnq     vbnq     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ql7   vbnq     vbnq     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_ql8   vbnq     vbnq     vss      vss      npn13G2 Nx=1 selft={hbt_selft}

* ----------------------------------------------------------------------------
* Cascode gate line
* ----------------------------------------------------------------------------

* Replica of a cascode on two VBE. The feed has no cascode of its own, to
* keep headroom at 3.0 V and -40 C.
* double P unit for 20 uA
xmp_cn   vcn      vbpq     vdd      vdd      sg13_hv_pmos w=16u l=2u ng=4
* same size as the cascodes
xmn_cn   vcn      vcn      cn_s     vss      sg13_hv_nmos w=4u l=0.5u ng=1
xq_cn1   cn_s     cn_s     cn_m     vss      npn13G2 Nx=1 selft={hbt_selft}
xq_cn2   cn_m     cn_m     vss      vss      npn13G2 Nx=1 selft={hbt_selft}

* Replica of a cascode on one VBE, for collectors that must sit one VBE up.
* One flat P unit into four npn units gives the 2.5 uA per unit and
* 2.5 uA per um of cascode width that the integrator chains carry.
xmp_c1   vcn1     vbpq     vdd      vdd      sg13_hv_pmos w=8u l=2u ng=2
xmn_c1   vcn1     vcn1     c1_s     vss      sg13_hv_nmos w=4u l=0.5u ng=1
xq_c1r1  c1_s     c1_s     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_c1r2  c1_s     c1_s     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_c1r3  c1_s     c1_s     vss      vss      npn13G2 Nx=1 selft={hbt_selft}
xq_c1r4  c1_s     c1_s     vss      vss      npn13G2 Nx=1 selft={hbt_selft}

* ----------------------------------------------------------------------------
* Power-down switches
* ----------------------------------------------------------------------------

* Small, because they only hold idle nodes.
xmp_s1   vbp0     pd_b     vdd      vdd      sg13_hv_pmos w=1u l=0.45u ng=1
xmp_s2   vbpq     pd_b     vdd      vdd      sg13_hv_pmos w=1u l=0.45u ng=1
xmn_s1   core_b   pd       vss      vss      sg13_hv_nmos w=1u l=0.45u ng=1
xmn_s2   su_g     pd       vss      vss      sg13_hv_nmos w=1u l=0.45u ng=1
xmn_s3   vbe_c    pd       vss      vss      sg13_hv_nmos w=1u l=0.45u ng=1
xmn_s4   n0_c     pd       vss      vss      sg13_hv_nmos w=1u l=0.45u ng=1
xmn_s5   vbn0     pd       vss      vss      sg13_hv_nmos w=1u l=0.45u ng=1
xmn_s6   nq_c     pd       vss      vss      sg13_hv_nmos w=1u l=0.45u ng=1
xmn_s7   vbnq     pd       vss      vss      sg13_hv_nmos w=1u l=0.45u ng=1
xmn_s8   vcn      pd       vss      vss      sg13_hv_nmos w=1u l=0.45u ng=1
xmn_s9   vcn1     pd       vss      vss      sg13_hv_nmos w=1u l=0.45u ng=1
xmn_s10  core_g   pd       vss      vss      sg13_hv_nmos w=1u l=0.45u ng=1
xmn_s11  core_g2  pd       vss      vss      sg13_hv_nmos w=1u l=0.45u ng=1
* Replica midpoints held too. Left floating in sleep they stopped the
* simulator with 'timestep too small' at the wake edge (ff_hot).
xmn_s12  cg_s     pd       vss      vss      sg13_hv_nmos w=1u l=0.45u ng=1
xmn_s13  g2_s     pd       vss      vss      sg13_hv_nmos w=1u l=0.45u ng=1
xmn_s14  g2_m     pd       vss      vss      sg13_hv_nmos w=1u l=0.45u ng=1

.ends
