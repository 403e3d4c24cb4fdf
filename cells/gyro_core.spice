* ----------------------------------------------------------------------------
* gyro_core.spice    capacitor nodes of both integrators
* ----------------------------------------------------------------------------

* Self-heating of every npn13G2 is on unless a testbench sets hbt_selft=0.
.param hbt_selft=1

.subckt gyro_core vss c1p c1n c2p c2n k_up k_un k_1p k_1n k_2p k_2n
+ e_1p e_1n e_2p e_2n vbn0 f_u1 f_x1 f_x2

* The capacitors are trimmed at tt on the extracted layout, whose wiring
* adds about 0.42 pF to each C1 node and 0.37 pF to each C2 node, for
* fc = 48.75 MHz and Q = 0.709 with 24 damping units and the excess phase of
* the chains. That puts the extremes over the corners and both ends of the
* temperature range (40.32 and 59.54 MHz) at equal margins to the window.
* Each side is a multiple of 10 nm, so that every unit is drawn alike. Q goes with
* sqrt(C1/C2) over the damping and fc with 1/sqrt(C1 C2). Every group holds
* a multiple of four units, so that the + and - groups fill whole
* common-centroid quads in the layout. layout/gyro_core.py reads the unit
* sizes from here.

* ----------------------------------------------------------------------------
* State x1, plus half
* ----------------------------------------------------------------------------

* capacitor, four cap_cmim units
xc_1p_1      c1p       vss       cap_cmim w=27.15u l=27.15u
xc_1p_2      c1p       vss       cap_cmim w=27.15u l=27.15u
xc_1p_3      c1p       vss       cap_cmim w=27.15u l=27.15u
xc_1p_4      c1p       vss       cap_cmim w=27.15u l=27.15u

* copy into the chain
xq_cp1p_1    e_1p      c1p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp1p_2    e_1p      c1p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp1p_3    e_1p      c1p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp1p_4    e_1p      c1p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp1p_5    e_1p      c1p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp1p_6    e_1p      c1p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp1p_7    e_1p      c1p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp1p_8    e_1p      c1p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp1p_9    e_1p      c1p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp1p_10   e_1p      c1p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp1p_11   e_1p      c1p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp1p_12   e_1p      c1p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp1p_13   e_1p      c1p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp1p_14   e_1p      c1p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp1p_15   e_1p      c1p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp1p_16   e_1p      c1p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}

* follower from k_up
xq_fu1p_1    f_u1      k_up      c1p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fu1p_2    f_u1      k_up      c1p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fu1p_3    f_u1      k_up      c1p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fu1p_4    f_u1      k_up      c1p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fu1p_5    f_u1      k_up      c1p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fu1p_6    f_u1      k_up      c1p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fu1p_7    f_u1      k_up      c1p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fu1p_8    f_u1      k_up      c1p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fu1p_9    f_u1      k_up      c1p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fu1p_10   f_u1      k_up      c1p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fu1p_11   f_u1      k_up      c1p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fu1p_12   f_u1      k_up      c1p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fu1p_13   f_u1      k_up      c1p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fu1p_14   f_u1      k_up      c1p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fu1p_15   f_u1      k_up      c1p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fu1p_16   f_u1      k_up      c1p       vss       npn13G2 Nx=1 selft={hbt_selft}

* follower from k_2n
xq_fx1p_1    f_x1      k_2n      c1p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx1p_2    f_x1      k_2n      c1p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx1p_3    f_x1      k_2n      c1p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx1p_4    f_x1      k_2n      c1p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx1p_5    f_x1      k_2n      c1p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx1p_6    f_x1      k_2n      c1p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx1p_7    f_x1      k_2n      c1p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx1p_8    f_x1      k_2n      c1p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx1p_9    f_x1      k_2n      c1p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx1p_10   f_x1      k_2n      c1p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx1p_11   f_x1      k_2n      c1p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx1p_12   f_x1      k_2n      c1p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx1p_13   f_x1      k_2n      c1p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx1p_14   f_x1      k_2n      c1p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx1p_15   f_x1      k_2n      c1p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx1p_16   f_x1      k_2n      c1p       vss       npn13G2 Nx=1 selft={hbt_selft}

* cross copy, 8 units for c1 = 0.5
xq_cc1p_1    c1p       c1n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc1p_2    c1p       c1n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc1p_3    c1p       c1n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc1p_4    c1p       c1n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc1p_5    c1p       c1n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc1p_6    c1p       c1n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc1p_7    c1p       c1n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc1p_8    c1p       c1n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}

* damping sink, 1.5 I0 in vbn0 units
xq_dm1p_1    c1p       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1p_2    c1p       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1p_3    c1p       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1p_4    c1p       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1p_5    c1p       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1p_6    c1p       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1p_7    c1p       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1p_8    c1p       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1p_9    c1p       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1p_10   c1p       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1p_11   c1p       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1p_12   c1p       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1p_13   c1p       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1p_14   c1p       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1p_15   c1p       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1p_16   c1p       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1p_17   c1p       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1p_18   c1p       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1p_19   c1p       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1p_20   c1p       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1p_21   c1p       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1p_22   c1p       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1p_23   c1p       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1p_24   c1p       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}

* ----------------------------------------------------------------------------
* State x1, minus half
* ----------------------------------------------------------------------------

* capacitor, four cap_cmim units
xc_1n_1      c1n       vss       cap_cmim w=27.15u l=27.15u
xc_1n_2      c1n       vss       cap_cmim w=27.15u l=27.15u
xc_1n_3      c1n       vss       cap_cmim w=27.15u l=27.15u
xc_1n_4      c1n       vss       cap_cmim w=27.15u l=27.15u

* copy into the chain
xq_cp1n_1    e_1n      c1n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp1n_2    e_1n      c1n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp1n_3    e_1n      c1n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp1n_4    e_1n      c1n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp1n_5    e_1n      c1n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp1n_6    e_1n      c1n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp1n_7    e_1n      c1n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp1n_8    e_1n      c1n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp1n_9    e_1n      c1n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp1n_10   e_1n      c1n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp1n_11   e_1n      c1n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp1n_12   e_1n      c1n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp1n_13   e_1n      c1n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp1n_14   e_1n      c1n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp1n_15   e_1n      c1n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp1n_16   e_1n      c1n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}

* follower from k_un
xq_fu1n_1    f_u1      k_un      c1n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fu1n_2    f_u1      k_un      c1n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fu1n_3    f_u1      k_un      c1n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fu1n_4    f_u1      k_un      c1n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fu1n_5    f_u1      k_un      c1n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fu1n_6    f_u1      k_un      c1n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fu1n_7    f_u1      k_un      c1n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fu1n_8    f_u1      k_un      c1n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fu1n_9    f_u1      k_un      c1n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fu1n_10   f_u1      k_un      c1n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fu1n_11   f_u1      k_un      c1n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fu1n_12   f_u1      k_un      c1n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fu1n_13   f_u1      k_un      c1n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fu1n_14   f_u1      k_un      c1n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fu1n_15   f_u1      k_un      c1n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fu1n_16   f_u1      k_un      c1n       vss       npn13G2 Nx=1 selft={hbt_selft}

* follower from k_2p
xq_fx1n_1    f_x1      k_2p      c1n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx1n_2    f_x1      k_2p      c1n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx1n_3    f_x1      k_2p      c1n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx1n_4    f_x1      k_2p      c1n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx1n_5    f_x1      k_2p      c1n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx1n_6    f_x1      k_2p      c1n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx1n_7    f_x1      k_2p      c1n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx1n_8    f_x1      k_2p      c1n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx1n_9    f_x1      k_2p      c1n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx1n_10   f_x1      k_2p      c1n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx1n_11   f_x1      k_2p      c1n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx1n_12   f_x1      k_2p      c1n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx1n_13   f_x1      k_2p      c1n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx1n_14   f_x1      k_2p      c1n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx1n_15   f_x1      k_2p      c1n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx1n_16   f_x1      k_2p      c1n       vss       npn13G2 Nx=1 selft={hbt_selft}

* cross copy, 8 units for c1 = 0.5
xq_cc1n_1    c1n       c1p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc1n_2    c1n       c1p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc1n_3    c1n       c1p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc1n_4    c1n       c1p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc1n_5    c1n       c1p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc1n_6    c1n       c1p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc1n_7    c1n       c1p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc1n_8    c1n       c1p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}

* damping sink, 1.5 I0 in vbn0 units
xq_dm1n_1    c1n       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1n_2    c1n       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1n_3    c1n       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1n_4    c1n       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1n_5    c1n       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1n_6    c1n       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1n_7    c1n       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1n_8    c1n       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1n_9    c1n       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1n_10   c1n       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1n_11   c1n       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1n_12   c1n       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1n_13   c1n       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1n_14   c1n       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1n_15   c1n       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1n_16   c1n       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1n_17   c1n       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1n_18   c1n       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1n_19   c1n       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1n_20   c1n       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1n_21   c1n       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1n_22   c1n       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1n_23   c1n       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_dm1n_24   c1n       vbn0      vss       vss       npn13G2 Nx=1 selft={hbt_selft}

* ----------------------------------------------------------------------------
* State x2, plus half
* ----------------------------------------------------------------------------

* capacitor, four cap_cmim units
xc_2p_1      c2p       vss       cap_cmim w=25.97u l=25.97u
xc_2p_2      c2p       vss       cap_cmim w=25.97u l=25.97u
xc_2p_3      c2p       vss       cap_cmim w=25.97u l=25.97u
xc_2p_4      c2p       vss       cap_cmim w=25.97u l=25.97u

* copy into the chain
xq_cp2p_1    e_2p      c2p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp2p_2    e_2p      c2p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp2p_3    e_2p      c2p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp2p_4    e_2p      c2p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp2p_5    e_2p      c2p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp2p_6    e_2p      c2p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp2p_7    e_2p      c2p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp2p_8    e_2p      c2p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp2p_9    e_2p      c2p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp2p_10   e_2p      c2p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp2p_11   e_2p      c2p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp2p_12   e_2p      c2p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp2p_13   e_2p      c2p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp2p_14   e_2p      c2p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp2p_15   e_2p      c2p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp2p_16   e_2p      c2p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}

* follower from k_1p
xq_fx2p_1    f_x2      k_1p      c2p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx2p_2    f_x2      k_1p      c2p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx2p_3    f_x2      k_1p      c2p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx2p_4    f_x2      k_1p      c2p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx2p_5    f_x2      k_1p      c2p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx2p_6    f_x2      k_1p      c2p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx2p_7    f_x2      k_1p      c2p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx2p_8    f_x2      k_1p      c2p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx2p_9    f_x2      k_1p      c2p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx2p_10   f_x2      k_1p      c2p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx2p_11   f_x2      k_1p      c2p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx2p_12   f_x2      k_1p      c2p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx2p_13   f_x2      k_1p      c2p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx2p_14   f_x2      k_1p      c2p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx2p_15   f_x2      k_1p      c2p       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx2p_16   f_x2      k_1p      c2p       vss       npn13G2 Nx=1 selft={hbt_selft}

* cross copy, 16 units for c2 = 1
xq_cc2p_1    c2p       c2n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc2p_2    c2p       c2n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc2p_3    c2p       c2n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc2p_4    c2p       c2n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc2p_5    c2p       c2n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc2p_6    c2p       c2n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc2p_7    c2p       c2n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc2p_8    c2p       c2n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc2p_9    c2p       c2n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc2p_10   c2p       c2n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc2p_11   c2p       c2n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc2p_12   c2p       c2n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc2p_13   c2p       c2n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc2p_14   c2p       c2n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc2p_15   c2p       c2n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc2p_16   c2p       c2n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}

* ----------------------------------------------------------------------------
* State x2, minus half
* ----------------------------------------------------------------------------

* capacitor, four cap_cmim units
xc_2n_1      c2n       vss       cap_cmim w=25.97u l=25.97u
xc_2n_2      c2n       vss       cap_cmim w=25.97u l=25.97u
xc_2n_3      c2n       vss       cap_cmim w=25.97u l=25.97u
xc_2n_4      c2n       vss       cap_cmim w=25.97u l=25.97u

* copy into the chain
xq_cp2n_1    e_2n      c2n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp2n_2    e_2n      c2n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp2n_3    e_2n      c2n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp2n_4    e_2n      c2n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp2n_5    e_2n      c2n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp2n_6    e_2n      c2n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp2n_7    e_2n      c2n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp2n_8    e_2n      c2n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp2n_9    e_2n      c2n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp2n_10   e_2n      c2n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp2n_11   e_2n      c2n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp2n_12   e_2n      c2n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp2n_13   e_2n      c2n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp2n_14   e_2n      c2n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp2n_15   e_2n      c2n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cp2n_16   e_2n      c2n       vss       vss       npn13G2 Nx=1 selft={hbt_selft}

* follower from k_1n
xq_fx2n_1    f_x2      k_1n      c2n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx2n_2    f_x2      k_1n      c2n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx2n_3    f_x2      k_1n      c2n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx2n_4    f_x2      k_1n      c2n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx2n_5    f_x2      k_1n      c2n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx2n_6    f_x2      k_1n      c2n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx2n_7    f_x2      k_1n      c2n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx2n_8    f_x2      k_1n      c2n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx2n_9    f_x2      k_1n      c2n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx2n_10   f_x2      k_1n      c2n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx2n_11   f_x2      k_1n      c2n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx2n_12   f_x2      k_1n      c2n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx2n_13   f_x2      k_1n      c2n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx2n_14   f_x2      k_1n      c2n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx2n_15   f_x2      k_1n      c2n       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_fx2n_16   f_x2      k_1n      c2n       vss       npn13G2 Nx=1 selft={hbt_selft}

* cross copy, 16 units for c2 = 1
xq_cc2n_1    c2n       c2p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc2n_2    c2n       c2p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc2n_3    c2n       c2p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc2n_4    c2n       c2p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc2n_5    c2n       c2p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc2n_6    c2n       c2p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc2n_7    c2n       c2p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc2n_8    c2n       c2p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc2n_9    c2n       c2p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc2n_10   c2n       c2p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc2n_11   c2n       c2p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc2n_12   c2n       c2p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc2n_13   c2n       c2p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc2n_14   c2n       c2p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc2n_15   c2n       c2p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}
xq_cc2n_16   c2n       c2p       vss       vss       npn13G2 Nx=1 selft={hbt_selft}

.ends
