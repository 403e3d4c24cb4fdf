* ----------------------------------------------------------------------------
* gyrologfilter.spice    top level of the log-domain filter
* ----------------------------------------------------------------------------

.subckt gyrologfilter vdd vss en inp inn outp outn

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
+          e1p e1n e2p e2n vbn0 f_u1 f_x1 f_x2               gyro_core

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

.ends
