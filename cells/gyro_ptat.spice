* ----------------------------------------------------------------------------
* gyro_ptat.spice    PTAT and flat bias lines with start-up
* ----------------------------------------------------------------------------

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

* collector level shift
* The HBT breaks down near 1.7 V collector-emitter, and above 1.5 V its
* avalanche current already skews the ratio. This resistor drops 0.7 V at
* 40 uA. A diode here would starve the pair below 2 V of supply, and the
* start-up kick then oscillates during a slow ramp.
xr_cl    vbp0     core_c   vss               rppd w=0.5u l=34u

* delta VBE pair, 1 to 8
* Units only, so the ratio is exactly the emitter count.
xq_c1    core_b   core_b   vss      vss      npn13G2 Nx=1
xq_c81   core_c   core_b   core_e   vss      npn13G2 Nx=1
xq_c82   core_c   core_b   core_e   vss      npn13G2 Nx=1
xq_c83   core_c   core_b   core_e   vss      npn13G2 Nx=1
xq_c84   core_c   core_b   core_e   vss      npn13G2 Nx=1
xq_c85   core_c   core_b   core_e   vss      npn13G2 Nx=1
xq_c86   core_c   core_b   core_e   vss      npn13G2 Nx=1
xq_c87   core_c   core_b   core_e   vss      npn13G2 Nx=1
xq_c88   core_c   core_b   core_e   vss      npn13G2 Nx=1

* PTAT resistor
* VT ln(8) over 40 uA at 27 C, wide for matching.
xr_ptat  core_e   vss      vss               rppd w=2u l=10.5u

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* A weak pull-up raises the kick gate while the core is idle, and the core
* current pulls it back down through the detector. No capacitor is used, so
* the kick repeats at every wake and during every supply ramp.
* long and narrow, about 3 uA against the 40 uA detector
xmp_su   su_g     pd       vdd      vdd      sg13_hv_pmos w=0.5u l=8u ng=1
* detector, a unit mirror of the core diode
xq_su    su_g     core_b   vss      vss      npn13G2 Nx=1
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

* PTAT share, N units below a level shift
* The share also starts the VBE loop, which has an idle state of its own.
xmn_ql   vbpq     vbpq     qp_c     vss      sg13_hv_nmos w=4u l=0.5u ng=1
xq_qp1   qp_c     vbn0     vss      vss      npn13G2 Nx=1
xq_qp2   qp_c     vbn0     vss      vss      npn13G2 Nx=1
xq_qp3   qp_c     vbn0     vss      vss      npn13G2 Nx=1
xq_qp4   qp_c     vbn0     vss      vss      npn13G2 Nx=1
xq_qp5   qp_c     vbn0     vss      vss      npn13G2 Nx=1

* VBE loop
* Two P units feed the VBE device, and the follower puts its VBE on the
* resistor and returns that current to the line diode.
xmp_vb1  vbe_c    vbpq     vdd      vdd      sg13_hv_pmos w=8u l=2u ng=2
xmp_vb2  vbe_c    vbpq     vdd      vdd      sg13_hv_pmos w=8u l=2u ng=2
xq_vb    vbe_c    vbe_b    vss      vss      npn13G2 Nx=1
xq_vf    vbpq     vbe_c    vbe_b    vss      npn13G2 Nx=1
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
xq_nr1   n0_c     vbn0     vss      vss      npn13G2 Nx=1
xq_nr2   n0_c     vbn0     vss      vss      npn13G2 Nx=1
xq_nr3   n0_c     vbn0     vss      vss      npn13G2 Nx=1
xq_nr4   n0_c     vbn0     vss      vss      npn13G2 Nx=1
xq_nr5   n0_c     vbn0     vss      vss      npn13G2 Nx=1
xq_nr6   n0_c     vbn0     vss      vss      npn13G2 Nx=1
xq_nr7   n0_c     vbn0     vss      vss      npn13G2 Nx=1
xq_nr8   n0_c     vbn0     vss      vss      npn13G2 Nx=1

* beta helper
* The collector sits one VSG below the supply to stay clear of avalanche.
* Eight diode units load the emitter with 20 uA that tracks the line.
xmp_nh   n0_h     n0_h     vdd      vdd      sg13_hv_pmos w=16u l=2u ng=4
xq_nf    n0_h     n0_c     vbn0     vss      npn13G2 Nx=1
xq_nl1   vbn0     vbn0     vss      vss      npn13G2 Nx=1
xq_nl2   vbn0     vbn0     vss      vss      npn13G2 Nx=1
xq_nl3   vbn0     vbn0     vss      vss      npn13G2 Nx=1
xq_nl4   vbn0     vbn0     vss      vss      npn13G2 Nx=1
xq_nl5   vbn0     vbn0     vss      vss      npn13G2 Nx=1
xq_nl6   vbn0     vbn0     vss      vss      npn13G2 Nx=1
xq_nl7   vbn0     vbn0     vss      vss      npn13G2 Nx=1
xq_nl8   vbn0     vbn0     vss      vss      npn13G2 Nx=1

* flat reference, same arrangement from vbpq
xmp_qr1  nq_c     vbpq     vdd      vdd      sg13_hv_pmos w=8u l=2u ng=2
xmp_qr2  nq_c     vbpq     vdd      vdd      sg13_hv_pmos w=8u l=2u ng=2
xq_qr1   nq_c     vbnq     vss      vss      npn13G2 Nx=1
xq_qr2   nq_c     vbnq     vss      vss      npn13G2 Nx=1
xq_qr3   nq_c     vbnq     vss      vss      npn13G2 Nx=1
xq_qr4   nq_c     vbnq     vss      vss      npn13G2 Nx=1
xq_qr5   nq_c     vbnq     vss      vss      npn13G2 Nx=1
xq_qr6   nq_c     vbnq     vss      vss      npn13G2 Nx=1
xq_qr7   nq_c     vbnq     vss      vss      npn13G2 Nx=1
xq_qr8   nq_c     vbnq     vss      vss      npn13G2 Nx=1
xmp_qh   nq_h     nq_h     vdd      vdd      sg13_hv_pmos w=16u l=2u ng=4
xq_qf    nq_h     nq_c     vbnq     vss      npn13G2 Nx=1
xq_ql1   vbnq     vbnq     vss      vss      npn13G2 Nx=1
xq_ql2   vbnq     vbnq     vss      vss      npn13G2 Nx=1
xq_ql3   vbnq     vbnq     vss      vss      npn13G2 Nx=1
xq_ql4   vbnq     vbnq     vss      vss      npn13G2 Nx=1
xq_ql5   vbnq     vbnq     vss      vss      npn13G2 Nx=1
xq_ql6   vbnq     vbnq     vss      vss      npn13G2 Nx=1
xq_ql7   vbnq     vbnq     vss      vss      npn13G2 Nx=1
xq_ql8   vbnq     vbnq     vss      vss      npn13G2 Nx=1

* ----------------------------------------------------------------------------
* Cascode gate line
* ----------------------------------------------------------------------------

* Replica of a cascode on two VBE. The feed has no cascode of its own, to
* keep headroom at 3.0 V and -40 C.
* double P unit for 20 uA
xmp_cn   vcn      vbpq     vdd      vdd      sg13_hv_pmos w=16u l=2u ng=4
* same size as the cascodes
xmn_cn   vcn      vcn      cn_s     vss      sg13_hv_nmos w=4u l=0.5u ng=1
xq_cn1   cn_s     cn_s     cn_m     vss      npn13G2 Nx=1
xq_cn2   cn_m     cn_m     vss      vss      npn13G2 Nx=1

* Replica of a cascode on one VBE, for collectors that must sit one VBE up.
* One flat P unit into four npn units gives the 2.5 uA per unit and
* 2.5 uA per um of cascode width that the integrator chains carry.
xmp_c1   vcn1     vbpq     vdd      vdd      sg13_hv_pmos w=8u l=2u ng=2
xmn_c1   vcn1     vcn1     c1_s     vss      sg13_hv_nmos w=4u l=0.5u ng=1
xq_c1r1  c1_s     c1_s     vss      vss      npn13G2 Nx=1
xq_c1r2  c1_s     c1_s     vss      vss      npn13G2 Nx=1
xq_c1r3  c1_s     c1_s     vss      vss      npn13G2 Nx=1
xq_c1r4  c1_s     c1_s     vss      vss      npn13G2 Nx=1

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

.ends
