* ----------------------------------------------------------------------------
* gyro_integ.spice    log-domain chain pair for one state
* ----------------------------------------------------------------------------

* Self-heating of every npn13G2 is on unless a testbench sets hbt_selft=0.
.param hbt_selft=1

.subckt gyro_integ vdd vss pd pd_b k_p k_n e_p e_n vbp0 vcn vcn1
+ c_p c_n f_u1 f_x1 f_x2

* Qd runs at 2 I0 on 32 units, which gives the VBE of 16 units at I0.
* The phase lag of the chain is set by the transconductance of Qd
* against the capacitance on K, and doubling it took the lag at 50 MHz
* from about 5 to 3 degrees.

* ----------------------------------------------------------------------------
* Plus half
* ----------------------------------------------------------------------------

* feed, eight P units
xmp_fp1      k_p       vbp0      vdd       vdd       sg13_hv_pmos w=8u l=2u ng=2
xmp_fp2      k_p       vbp0      vdd       vdd       sg13_hv_pmos w=8u l=2u ng=2
xmp_fp3      k_p       vbp0      vdd       vdd       sg13_hv_pmos w=8u l=2u ng=2
xmp_fp4      k_p       vbp0      vdd       vdd       sg13_hv_pmos w=8u l=2u ng=2
xmp_fp5      k_p       vbp0      vdd       vdd       sg13_hv_pmos w=8u l=2u ng=2
xmp_fp6      k_p       vbp0      vdd       vdd       sg13_hv_pmos w=8u l=2u ng=2
xmp_fp7      k_p       vbp0      vdd       vdd       sg13_hv_pmos w=8u l=2u ng=2
xmp_fp8      k_p       vbp0      vdd       vdd       sg13_hv_pmos w=8u l=2u ng=2

* junction Qd
xq_dp1       d_p       e_p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dp2       d_p       e_p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dp3       d_p       e_p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dp4       d_p       e_p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dp5       d_p       e_p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dp6       d_p       e_p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dp7       d_p       e_p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dp8       d_p       e_p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dp9       d_p       e_p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dp10      d_p       e_p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dp11      d_p       e_p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dp12      d_p       e_p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dp13      d_p       e_p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dp14      d_p       e_p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dp15      d_p       e_p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dp16      d_p       e_p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dp17      d_p       e_p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dp18      d_p       e_p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dp19      d_p       e_p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dp20      d_p       e_p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dp21      d_p       e_p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dp22      d_p       e_p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dp23      d_p       e_p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dp24      d_p       e_p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dp25      d_p       e_p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dp26      d_p       e_p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dp27      d_p       e_p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dp28      d_p       e_p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dp29      d_p       e_p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dp30      d_p       e_p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dp31      d_p       e_p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dp32      d_p       e_p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}

* Qd cascode
* 5 uA/um, twice the vcn1 replica, as a compromise between the
* drain capacitance on K and the VCE of Qd at ff_hot.
xmn_dp       k_p       vcn1      d_p       vss       sg13_hv_nmos w=16u l=0.5u ng=4
* Bypasses the cascode pole, which sits near 0.6 GHz inside the
* chain loop. About four times the capacitance on the Qd collector.
xc_bp        d_p       k_p       cap_cmim w=24u l=24u

* follower Qk
xq_kp1       f_k       k_p       e_p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_kp2       f_k       k_p       e_p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_kp3       f_k       k_p       e_p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_kp4       f_k       k_p       e_p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_kp5       f_k       k_p       e_p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_kp6       f_k       k_p       e_p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_kp7       f_k       k_p       e_p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_kp8       f_k       k_p       e_p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_kp9       f_k       k_p       e_p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_kp10      f_k       k_p       e_p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_kp11      f_k       k_p       e_p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_kp12      f_k       k_p       e_p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_kp13      f_k       k_p       e_p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_kp14      f_k       k_p       e_p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_kp15      f_k       k_p       e_p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_kp16      f_k       k_p       e_p       vss       npn13G2 Nx=1 selft={hbt_selft}

* ----------------------------------------------------------------------------
* Minus half
* ----------------------------------------------------------------------------

* feed, eight P units
xmp_fn1      k_n       vbp0      vdd       vdd       sg13_hv_pmos w=8u l=2u ng=2
xmp_fn2      k_n       vbp0      vdd       vdd       sg13_hv_pmos w=8u l=2u ng=2
xmp_fn3      k_n       vbp0      vdd       vdd       sg13_hv_pmos w=8u l=2u ng=2
xmp_fn4      k_n       vbp0      vdd       vdd       sg13_hv_pmos w=8u l=2u ng=2
xmp_fn5      k_n       vbp0      vdd       vdd       sg13_hv_pmos w=8u l=2u ng=2
xmp_fn6      k_n       vbp0      vdd       vdd       sg13_hv_pmos w=8u l=2u ng=2
xmp_fn7      k_n       vbp0      vdd       vdd       sg13_hv_pmos w=8u l=2u ng=2
xmp_fn8      k_n       vbp0      vdd       vdd       sg13_hv_pmos w=8u l=2u ng=2

* junction Qd
xq_dn1       d_n       e_n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dn2       d_n       e_n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dn3       d_n       e_n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dn4       d_n       e_n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dn5       d_n       e_n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dn6       d_n       e_n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dn7       d_n       e_n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dn8       d_n       e_n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dn9       d_n       e_n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dn10      d_n       e_n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dn11      d_n       e_n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dn12      d_n       e_n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dn13      d_n       e_n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dn14      d_n       e_n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dn15      d_n       e_n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dn16      d_n       e_n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dn17      d_n       e_n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dn18      d_n       e_n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dn19      d_n       e_n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dn20      d_n       e_n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dn21      d_n       e_n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dn22      d_n       e_n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dn23      d_n       e_n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dn24      d_n       e_n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dn25      d_n       e_n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dn26      d_n       e_n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dn27      d_n       e_n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dn28      d_n       e_n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dn29      d_n       e_n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dn30      d_n       e_n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dn31      d_n       e_n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dn32      d_n       e_n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}

* Qd cascode and bypass, as in the plus half
xmn_dn       k_n       vcn1      d_n       vss       sg13_hv_nmos w=16u l=0.5u ng=4
xc_bn        d_n       k_n       cap_cmim w=24u l=24u

* follower Qk
xq_kn1       f_k       k_n       e_n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_kn2       f_k       k_n       e_n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_kn3       f_k       k_n       e_n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_kn4       f_k       k_n       e_n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_kn5       f_k       k_n       e_n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_kn6       f_k       k_n       e_n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_kn7       f_k       k_n       e_n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_kn8       f_k       k_n       e_n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_kn9       f_k       k_n       e_n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_kn10      f_k       k_n       e_n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_kn11      f_k       k_n       e_n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_kn12      f_k       k_n       e_n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_kn13      f_k       k_n       e_n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_kn14      f_k       k_n       e_n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_kn15      f_k       k_n       e_n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_kn16      f_k       k_n       e_n       vss       npn13G2 Nx=1 selft={hbt_selft}

* ----------------------------------------------------------------------------
* Shared cascode
* ----------------------------------------------------------------------------

* Both Qk collectors share one cascode, four vcn replicas for 80 uA.
* Their signal currents cancel there, which keeps f_k quiet and the
* Miller charge of the Qk collector junctions off the K nodes.
xmn_k        vdd       vcn       f_k       vss       sg13_hv_nmos w=16u l=0.5u ng=4

* ----------------------------------------------------------------------------
* Power-down switches
* ----------------------------------------------------------------------------

* Small, because they only hold idle nodes.
xmn_skp      k_p       pd        vss       vss       sg13_hv_nmos w=1u l=0.45u ng=1
xmn_sep      e_p       pd        vss       vss       sg13_hv_nmos w=1u l=0.45u ng=1
xmn_skn      k_n       pd        vss       vss       sg13_hv_nmos w=1u l=0.45u ng=1
xmn_sen      e_n       pd        vss       vss       sg13_hv_nmos w=1u l=0.45u ng=1

* ----------------------------------------------------------------------------
* Core follower cascodes and capacitor switches
* ----------------------------------------------------------------------------

* These sit outside the drawn gyro_core, which holds npn13G2 and cap_cmim
* only. Each instance carries half of every follower cascode (two fingers
* of the former four), so both instances stay identical and each follower
* collector still sees w=16u ng=4 at 80 uA.
xmn_fu1      vdd       vcn       f_u1      vss       sg13_hv_nmos w=8u l=0.5u ng=2
xmn_fx1      vdd       vcn       f_x1      vss       sg13_hv_nmos w=8u l=0.5u ng=2
xmn_fx2      vdd       vcn       f_x2      vss       sg13_hv_nmos w=8u l=0.5u ng=2

* discharge this state's capacitors in sleep
xmn_scp      c_p       pd        vss       vss       sg13_hv_nmos w=1u l=0.45u ng=1
xmn_scn      c_n       pd        vss       vss       sg13_hv_nmos w=1u l=0.45u ng=1

.ends
