gyrologfilter reference start-up
* ----------------------------------------------------------------------------
* startup.sp    reference start-up on a supply ramp
* ----------------------------------------------------------------------------

.param tramp_us=0.01

* ----------------------------------------------------------------------------
* Supply and enable
* ----------------------------------------------------------------------------

vsup    sup    0      pwl(0 0 {tramp_us*1u} {vdd})
rsup    sup    vdd    1
ren     vdd    en     100

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------

xenable vdd 0 en pd pd_b gyro_enable
xref    vdd 0 pd pd_b vbp0 vbpq vbn0 vbnq vcn vcn1 gyro_ptat

* P unit on the PTAT line
xunit   unit_d vbp0   vdd    vdd    sg13_hv_pmos w=8u l=2u ng=2
vunit   unit_d 0      1.5

* bare rppd of the PTAT resistor's size, near its working voltage
xrbare  rbare  0      0             rppd w=2u l=13.4u
vrbare  rbare  0      0.055

* absolute temperature
btemp   tkel   0      v = temper + 273.15

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------

* The 100 us ramp stopped with 'timestep too small' near 0.85 V of supply at
* ff_hot with a 50 ns step limit, so the step is held to 20 ns.
.option method=gear reltol=1e-4
.tran 1n {tramp_us*1u + 2u} 0 20n

.control
set num_threads=1
save i(vunit) i(vrbare) tkel v(vbn0) v(vbnq) v(xref.c1_s) v(xref.cg_s) v(xref.cn_m) v(xref.cn_s) v(xref.core_b) v(xref.core_c) v(xref.core_e) v(xref.g2_m) v(xref.g2_s) v(xref.n0_h) v(xref.n0_s) v(xref.nq_h) v(xref.nq_s) v(xref.qp_c) v(xref.su_c) v(xref.vbe_b) v(xref.vbe_m) v(xref.vf_h)
run

* reference current
let iref = i(vunit)
let iref_ua = iref[length(iref) - 1] * 1e6
echo "iref_ua = $&iref_ua"

* I0 R/T against tt
* i0rt_tt is the P unit current times R over T (uA ohm/K), measured with
* this bench at tt, 3.3 V and 27 C. The reference tilts I0 R/T up with
* temperature on purpose, so this figure reads about 0.98 at -40 C and
* 1.02 at 125 C.
let i0rt_tt = 58.739
let rbare = -0.055 / i(vrbare)
let tk = v(tkel)
let i0rt = iref_ua * rbare[length(rbare) - 1] / tk[length(tk) - 1]
let i0rt_rel = i0rt / i0rt_tt
echo "i0rt_rel = $&i0rt_rel"

* largest VCE at the end of the record
let vce_w = v(xref.cg_s)
let vce_0 = vce_w[length(vce_w) - 1]
let vce_w = v(xref.core_b)
let vce_1 = vce_w[length(vce_w) - 1]
let vce_w = v(xref.core_c) - v(xref.core_e)
let vce_2 = vce_w[length(vce_w) - 1]
let vce_w = v(xref.su_c)
let vce_3 = vce_w[length(vce_w) - 1]
let vce_w = v(xref.qp_c)
let vce_4 = vce_w[length(vce_w) - 1]
let vce_w = v(xref.vbe_m)
let vce_5 = vce_w[length(vce_w) - 1]
let vce_w = v(xref.vf_h) - v(xref.vbe_b)
let vce_6 = vce_w[length(vce_w) - 1]
let vce_w = v(xref.n0_s)
let vce_7 = vce_w[length(vce_w) - 1]
let vce_w = v(xref.n0_h) - v(vbn0)
let vce_8 = vce_w[length(vce_w) - 1]
let vce_w = v(vbn0)
let vce_9 = vce_w[length(vce_w) - 1]
let vce_w = v(xref.g2_s) - v(xref.g2_m)
let vce_10 = vce_w[length(vce_w) - 1]
let vce_w = v(xref.g2_m)
let vce_11 = vce_w[length(vce_w) - 1]
let vce_w = v(xref.nq_s)
let vce_12 = vce_w[length(vce_w) - 1]
let vce_w = v(xref.nq_h) - v(vbnq)
let vce_13 = vce_w[length(vce_w) - 1]
let vce_w = v(vbnq)
let vce_14 = vce_w[length(vce_w) - 1]
let vce_w = v(xref.cn_s) - v(xref.cn_m)
let vce_15 = vce_w[length(vce_w) - 1]
let vce_w = v(xref.cn_m)
let vce_16 = vce_w[length(vce_w) - 1]
let vce_w = v(xref.c1_s)
let vce_17 = vce_w[length(vce_w) - 1]
let vce_ref_max_v = vce_0
let vce_ref_max_v = vce_ref_max_v * (vce_ref_max_v ge vce_1) + vce_1 * (vce_ref_max_v lt vce_1)
let vce_ref_max_v = vce_ref_max_v * (vce_ref_max_v ge vce_2) + vce_2 * (vce_ref_max_v lt vce_2)
let vce_ref_max_v = vce_ref_max_v * (vce_ref_max_v ge vce_3) + vce_3 * (vce_ref_max_v lt vce_3)
let vce_ref_max_v = vce_ref_max_v * (vce_ref_max_v ge vce_4) + vce_4 * (vce_ref_max_v lt vce_4)
let vce_ref_max_v = vce_ref_max_v * (vce_ref_max_v ge vce_5) + vce_5 * (vce_ref_max_v lt vce_5)
let vce_ref_max_v = vce_ref_max_v * (vce_ref_max_v ge vce_6) + vce_6 * (vce_ref_max_v lt vce_6)
let vce_ref_max_v = vce_ref_max_v * (vce_ref_max_v ge vce_7) + vce_7 * (vce_ref_max_v lt vce_7)
let vce_ref_max_v = vce_ref_max_v * (vce_ref_max_v ge vce_8) + vce_8 * (vce_ref_max_v lt vce_8)
let vce_ref_max_v = vce_ref_max_v * (vce_ref_max_v ge vce_9) + vce_9 * (vce_ref_max_v lt vce_9)
let vce_ref_max_v = vce_ref_max_v * (vce_ref_max_v ge vce_10) + vce_10 * (vce_ref_max_v lt vce_10)
let vce_ref_max_v = vce_ref_max_v * (vce_ref_max_v ge vce_11) + vce_11 * (vce_ref_max_v lt vce_11)
let vce_ref_max_v = vce_ref_max_v * (vce_ref_max_v ge vce_12) + vce_12 * (vce_ref_max_v lt vce_12)
let vce_ref_max_v = vce_ref_max_v * (vce_ref_max_v ge vce_13) + vce_13 * (vce_ref_max_v lt vce_13)
let vce_ref_max_v = vce_ref_max_v * (vce_ref_max_v ge vce_14) + vce_14 * (vce_ref_max_v lt vce_14)
let vce_ref_max_v = vce_ref_max_v * (vce_ref_max_v ge vce_15) + vce_15 * (vce_ref_max_v lt vce_15)
let vce_ref_max_v = vce_ref_max_v * (vce_ref_max_v ge vce_16) + vce_16 * (vce_ref_max_v lt vce_16)
let vce_ref_max_v = vce_ref_max_v * (vce_ref_max_v ge vce_17) + vce_17 * (vce_ref_max_v lt vce_17)
echo "vce_ref_max_v = $&vce_ref_max_v"
.endc

.end
