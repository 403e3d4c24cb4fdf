* ----------------------------------------------------------------------------
* gyrologfilter.spice    top level of the log-domain filter
* ----------------------------------------------------------------------------

.subckt gyrologfilter vdd vss en sr trim0 trim1 trim2 trim3 trim4 trim5
+ inp inn outp outn

* ----------------------------------------------------------------------------
* Enable and reference
* ----------------------------------------------------------------------------

xenable    vdd vss en pd pd_b                                gyro_enable
xreference vdd vss pd pd_b vbp0 vbpq vbn0 vbnq vcn vcn1      gyro_ptat

* ----------------------------------------------------------------------------
* Input and splitter
* ----------------------------------------------------------------------------

xvtoi      vdd vss pd pd_b inp inn ia ib vbpq                gyro_vtoi
xsplit     vdd vss pd pd_b ia ib kup kun vbp0 vbpq vcn vcn1  gyro_split

* ----------------------------------------------------------------------------
* Integrators
* ----------------------------------------------------------------------------

xinteg1    vdd vss pd pd_b k1p k1n e1p e1n vbp0 vcn vcn1
+          c1p c1n f_u1 f_x1 f_x2                            gyro_integ
xinteg2    vdd vss pd pd_b k2p k2n e2p e2n vbp0 vcn vcn1
+          c2p c2n f_u1 f_x1 f_x2                            gyro_integ
xcore      vss c1p c1n c2p c2n kup kun k1p k1n k2p k2n
+          e1p e1n e2p e2n vbn0 f_u1 f_x1 f_x2
+          p1p_a0 p1p_a1 p1p_a2 p1p_a3 p1p_a4 p1p_a5 p1p_bf p1p_b0 p1p_b1 p1p_b2 p1p_b3 p1p_b4 p1p_b5
+          p1n_a0 p1n_a1 p1n_a2 p1n_a3 p1n_a4 p1n_a5 p1n_bf p1n_b0 p1n_b1 p1n_b2 p1n_b3 p1n_b4 p1n_b5
+          p2p_a0 p2p_a1 p2p_a2 p2p_a3 p2p_a4 p2p_a5 p2p_bf p2p_b0 p2p_b1 p2p_b2 p2p_b3 p2p_b4 p2p_b5
+          p2n_a0 p2n_a1 p2n_a2 p2n_a3 p2n_a4 p2n_a5 p2n_bf p2n_b0 p2n_b1 p2n_b2 p2n_b3 p2n_b4 p2n_b5
+          gyro_core

* ----------------------------------------------------------------------------
* Capacitor bank switches
* ----------------------------------------------------------------------------

xtrim      vdd vss sr trim0 trim1 trim2 trim3 trim4 trim5
+          p1p_a0 p1p_a1 p1p_a2 p1p_a3 p1p_a4 p1p_a5 p1p_bf p1p_b0 p1p_b1 p1p_b2 p1p_b3 p1p_b4 p1p_b5
+          p1n_a0 p1n_a1 p1n_a2 p1n_a3 p1n_a4 p1n_a5 p1n_bf p1n_b0 p1n_b1 p1n_b2 p1n_b3 p1n_b4 p1n_b5
+          p2p_a0 p2p_a1 p2p_a2 p2p_a3 p2p_a4 p2p_a5 p2p_bf p2p_b0 p2p_b1 p2p_b2 p2p_b3 p2p_b4 p2p_b5
+          p2n_a0 p2n_a1 p2n_a2 p2n_a3 p2n_a4 p2n_a5 p2n_bf p2n_b0 p2n_b1 p2n_b2 p2n_b3 p2n_b4 p2n_b5
+          gyro_trim

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------

xout       vdd vss pd c2p c2n outp outn vbpq                 gyro_out

* ----------------------------------------------------------------------------
* Estimated wire loads between blocks
* ----------------------------------------------------------------------------

* About 40 um of route each, 2 fF per 10 um.
cw_kup     kup      vss      8f
cw_kun     kun      vss      8f
cw_k1p     k1p      vss      8f
cw_k1n     k1n      vss      8f
cw_k2p     k2p      vss      8f
cw_k2n     k2n      vss      8f
cw_e1p     e1p      vss      8f
cw_e1n     e1n      vss      8f
cw_e2p     e2p      vss      8f
cw_e2n     e2n      vss      8f
cw_ia      ia       vss      8f
cw_ib      ib       vss      8f

* Bottom-plate routes to the switches, which sit at the ends of the array's
* plate buses, about 10 um each.
cw_p1p_a0   p1p_a0   vss      2f
cw_p1p_a1   p1p_a1   vss      2f
cw_p1p_a2   p1p_a2   vss      2f
cw_p1p_a3   p1p_a3   vss      2f
cw_p1p_a4   p1p_a4   vss      2f
cw_p1p_a5   p1p_a5   vss      2f
cw_p1p_bf   p1p_bf   vss      2f
cw_p1p_b0   p1p_b0   vss      2f
cw_p1p_b1   p1p_b1   vss      2f
cw_p1p_b2   p1p_b2   vss      2f
cw_p1p_b3   p1p_b3   vss      2f
cw_p1p_b4   p1p_b4   vss      2f
cw_p1p_b5   p1p_b5   vss      2f
cw_p1n_a0   p1n_a0   vss      2f
cw_p1n_a1   p1n_a1   vss      2f
cw_p1n_a2   p1n_a2   vss      2f
cw_p1n_a3   p1n_a3   vss      2f
cw_p1n_a4   p1n_a4   vss      2f
cw_p1n_a5   p1n_a5   vss      2f
cw_p1n_bf   p1n_bf   vss      2f
cw_p1n_b0   p1n_b0   vss      2f
cw_p1n_b1   p1n_b1   vss      2f
cw_p1n_b2   p1n_b2   vss      2f
cw_p1n_b3   p1n_b3   vss      2f
cw_p1n_b4   p1n_b4   vss      2f
cw_p1n_b5   p1n_b5   vss      2f
cw_p2p_a0   p2p_a0   vss      2f
cw_p2p_a1   p2p_a1   vss      2f
cw_p2p_a2   p2p_a2   vss      2f
cw_p2p_a3   p2p_a3   vss      2f
cw_p2p_a4   p2p_a4   vss      2f
cw_p2p_a5   p2p_a5   vss      2f
cw_p2p_bf   p2p_bf   vss      2f
cw_p2p_b0   p2p_b0   vss      2f
cw_p2p_b1   p2p_b1   vss      2f
cw_p2p_b2   p2p_b2   vss      2f
cw_p2p_b3   p2p_b3   vss      2f
cw_p2p_b4   p2p_b4   vss      2f
cw_p2p_b5   p2p_b5   vss      2f
cw_p2n_a0   p2n_a0   vss      2f
cw_p2n_a1   p2n_a1   vss      2f
cw_p2n_a2   p2n_a2   vss      2f
cw_p2n_a3   p2n_a3   vss      2f
cw_p2n_a4   p2n_a4   vss      2f
cw_p2n_a5   p2n_a5   vss      2f
cw_p2n_bf   p2n_bf   vss      2f
cw_p2n_b0   p2n_b0   vss      2f
cw_p2n_b1   p2n_b1   vss      2f
cw_p2n_b2   p2n_b2   vss      2f
cw_p2n_b3   p2n_b3   vss      2f
cw_p2n_b4   p2n_b4   vss      2f
cw_p2n_b5   p2n_b5   vss      2f

.ends
