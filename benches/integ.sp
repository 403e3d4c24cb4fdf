gyrologfilter integrators block testbench
* ----------------------------------------------------------------------------
* integ.sp    both integrators from an ideal splitter
* ----------------------------------------------------------------------------

.param iq=40u upk=160u ftone=5meg

* Self-heating off, as in the whole-filter testbenches, because the npn13G2
* thermal nodes stop the operating point of the reference.
.param hbt_selft=0

* ----------------------------------------------------------------------------
* Supply and enable
* ----------------------------------------------------------------------------

vsup         sup       0         {vdd}
rsup         sup       vdd       1
ren          vdd       en        100
* ammeter for the two integrators
vint         vdd       vdd_int   0

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------

xenable      vdd 0 en pd pd_b gyro_enable
xref         vdd 0 pd pd_b vbp0 vbpq vbn0 vbnq vcn vcn1 gyro_ptat
xint1        vdd_int 0 pd pd_b k_1p k_1n e_1p e_1n vbp0 vcn vcn1
+            c1p c1n f_u1 f_x1 f_x2 gyro_integ
xint2        vdd_int 0 pd pd_b k_2p k_2n e_2p e_2n vbp0 vcn vcn1
+            c2p c2n f_u1 f_x1 f_x2 gyro_integ
xcore        0 c1p c1n c2p c2n k_up k_un k_1p k_1n k_2p k_2n
+            e_1p e_1n e_2p e_2n vbn0 f_u1 f_x1 f_x2
+            p1p_a0 p1p_a1 p1p_a2 p1p_a3 p1p_a4 p1p_a5 p1p_bf p1p_b0 p1p_b1 p1p_b2 p1p_b3 p1p_b4 p1p_b5
+            p1n_a0 p1n_a1 p1n_a2 p1n_a3 p1n_a4 p1n_a5 p1n_bf p1n_b0 p1n_b1 p1n_b2 p1n_b3 p1n_b4 p1n_b5
+            p2p_a0 p2p_a1 p2p_a2 p2p_a3 p2p_a4 p2p_a5 p2p_bf p2p_b0 p2p_b1 p2p_b2 p2p_b3 p2p_b4 p2p_b5
+            p2n_a0 p2n_a1 p2n_a2 p2n_a3 p2n_a4 p2n_a5 p2n_bf p2n_b0 p2n_b1 p2n_b2 p2n_b3 p2n_b4 p2n_b5
+            gyro_core

* bank at the default code
xtrim        vdd 0 0 0 0 0 0 0 0
+            p1p_a0 p1p_a1 p1p_a2 p1p_a3 p1p_a4 p1p_a5 p1p_bf p1p_b0 p1p_b1 p1p_b2 p1p_b3 p1p_b4 p1p_b5
+            p1n_a0 p1n_a1 p1n_a2 p1n_a3 p1n_a4 p1n_a5 p1n_bf p1n_b0 p1n_b1 p1n_b2 p1n_b3 p1n_b4 p1n_b5
+            p2p_a0 p2p_a1 p2p_a2 p2p_a3 p2p_a4 p2p_a5 p2p_bf p2p_b0 p2p_b1 p2p_b2 p2p_b3 p2p_b4 p2p_b5
+            p2n_a0 p2n_a1 p2n_a2 p2n_a3 p2n_a4 p2n_a5 p2n_bf p2n_b0 p2n_b1 p2n_b2 p2n_b3 p2n_b4 p2n_b5
+            gyro_trim

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------

* u in amperes as volts on uin
vu           uin       0         dc 0 ac 1 sin(0 {upk} {ftone})

* Ideal splitter into two input state nodes, u+ u- = iq^2 and u+ - u- = u.
bup          0         s_up      i = 0.5*(v(uin) + sqrt(v(uin)*v(uin) + 4*iq*iq))
bun          0         s_un      i = 0.5*(-v(uin) + sqrt(v(uin)*v(uin) + 4*iq*iq))

* input state diodes
xq_sup1      s_up      s_up      0         0         npn13G2 Nx=1
xq_sup2      s_up      s_up      0         0         npn13G2 Nx=1
xq_sup3      s_up      s_up      0         0         npn13G2 Nx=1
xq_sup4      s_up      s_up      0         0         npn13G2 Nx=1
xq_sup5      s_up      s_up      0         0         npn13G2 Nx=1
xq_sup6      s_up      s_up      0         0         npn13G2 Nx=1
xq_sup7      s_up      s_up      0         0         npn13G2 Nx=1
xq_sup8      s_up      s_up      0         0         npn13G2 Nx=1
xq_sup9      s_up      s_up      0         0         npn13G2 Nx=1
xq_sup10     s_up      s_up      0         0         npn13G2 Nx=1
xq_sup11     s_up      s_up      0         0         npn13G2 Nx=1
xq_sup12     s_up      s_up      0         0         npn13G2 Nx=1
xq_sup13     s_up      s_up      0         0         npn13G2 Nx=1
xq_sup14     s_up      s_up      0         0         npn13G2 Nx=1
xq_sup15     s_up      s_up      0         0         npn13G2 Nx=1
xq_sup16     s_up      s_up      0         0         npn13G2 Nx=1
xq_sun1      s_un      s_un      0         0         npn13G2 Nx=1
xq_sun2      s_un      s_un      0         0         npn13G2 Nx=1
xq_sun3      s_un      s_un      0         0         npn13G2 Nx=1
xq_sun4      s_un      s_un      0         0         npn13G2 Nx=1
xq_sun5      s_un      s_un      0         0         npn13G2 Nx=1
xq_sun6      s_un      s_un      0         0         npn13G2 Nx=1
xq_sun7      s_un      s_un      0         0         npn13G2 Nx=1
xq_sun8      s_un      s_un      0         0         npn13G2 Nx=1
xq_sun9      s_un      s_un      0         0         npn13G2 Nx=1
xq_sun10     s_un      s_un      0         0         npn13G2 Nx=1
xq_sun11     s_un      s_un      0         0         npn13G2 Nx=1
xq_sun12     s_un      s_un      0         0         npn13G2 Nx=1
xq_sun13     s_un      s_un      0         0         npn13G2 Nx=1
xq_sun14     s_un      s_un      0         0         npn13G2 Nx=1
xq_sun15     s_un      s_un      0         0         npn13G2 Nx=1
xq_sun16     s_un      s_un      0         0         npn13G2 Nx=1

* copies into the input chains
xq_cup1      e_up      s_up      0         0         npn13G2 Nx=1
xq_cup2      e_up      s_up      0         0         npn13G2 Nx=1
xq_cup3      e_up      s_up      0         0         npn13G2 Nx=1
xq_cup4      e_up      s_up      0         0         npn13G2 Nx=1
xq_cup5      e_up      s_up      0         0         npn13G2 Nx=1
xq_cup6      e_up      s_up      0         0         npn13G2 Nx=1
xq_cup7      e_up      s_up      0         0         npn13G2 Nx=1
xq_cup8      e_up      s_up      0         0         npn13G2 Nx=1
xq_cup9      e_up      s_up      0         0         npn13G2 Nx=1
xq_cup10     e_up      s_up      0         0         npn13G2 Nx=1
xq_cup11     e_up      s_up      0         0         npn13G2 Nx=1
xq_cup12     e_up      s_up      0         0         npn13G2 Nx=1
xq_cup13     e_up      s_up      0         0         npn13G2 Nx=1
xq_cup14     e_up      s_up      0         0         npn13G2 Nx=1
xq_cup15     e_up      s_up      0         0         npn13G2 Nx=1
xq_cup16     e_up      s_up      0         0         npn13G2 Nx=1
xq_cun1      e_un      s_un      0         0         npn13G2 Nx=1
xq_cun2      e_un      s_un      0         0         npn13G2 Nx=1
xq_cun3      e_un      s_un      0         0         npn13G2 Nx=1
xq_cun4      e_un      s_un      0         0         npn13G2 Nx=1
xq_cun5      e_un      s_un      0         0         npn13G2 Nx=1
xq_cun6      e_un      s_un      0         0         npn13G2 Nx=1
xq_cun7      e_un      s_un      0         0         npn13G2 Nx=1
xq_cun8      e_un      s_un      0         0         npn13G2 Nx=1
xq_cun9      e_un      s_un      0         0         npn13G2 Nx=1
xq_cun10     e_un      s_un      0         0         npn13G2 Nx=1
xq_cun11     e_un      s_un      0         0         npn13G2 Nx=1
xq_cun12     e_un      s_un      0         0         npn13G2 Nx=1
xq_cun13     e_un      s_un      0         0         npn13G2 Nx=1
xq_cun14     e_un      s_un      0         0         npn13G2 Nx=1
xq_cun15     e_un      s_un      0         0         npn13G2 Nx=1
xq_cun16     e_un      s_un      0         0         npn13G2 Nx=1

* input chains, K(u+) and K(u-)
xintu        vdd 0 pd pd_b k_up k_un e_up e_un vbp0 vcn vcn1
+            0 0 vdd vdd vdd gyro_integ

* ----------------------------------------------------------------------------
* Readout of x2
* ----------------------------------------------------------------------------

vone         one       0         1
vrp          one       rd_p      0
vrn          one       rd_n      0
xq_rp1       rd_p      c2p       0         0         npn13G2 Nx=1
xq_rp2       rd_p      c2p       0         0         npn13G2 Nx=1
xq_rp3       rd_p      c2p       0         0         npn13G2 Nx=1
xq_rp4       rd_p      c2p       0         0         npn13G2 Nx=1
xq_rp5       rd_p      c2p       0         0         npn13G2 Nx=1
xq_rp6       rd_p      c2p       0         0         npn13G2 Nx=1
xq_rp7       rd_p      c2p       0         0         npn13G2 Nx=1
xq_rp8       rd_p      c2p       0         0         npn13G2 Nx=1
xq_rp9       rd_p      c2p       0         0         npn13G2 Nx=1
xq_rp10      rd_p      c2p       0         0         npn13G2 Nx=1
xq_rp11      rd_p      c2p       0         0         npn13G2 Nx=1
xq_rp12      rd_p      c2p       0         0         npn13G2 Nx=1
xq_rp13      rd_p      c2p       0         0         npn13G2 Nx=1
xq_rp14      rd_p      c2p       0         0         npn13G2 Nx=1
xq_rp15      rd_p      c2p       0         0         npn13G2 Nx=1
xq_rp16      rd_p      c2p       0         0         npn13G2 Nx=1
xq_rn1       rd_n      c2n       0         0         npn13G2 Nx=1
xq_rn2       rd_n      c2n       0         0         npn13G2 Nx=1
xq_rn3       rd_n      c2n       0         0         npn13G2 Nx=1
xq_rn4       rd_n      c2n       0         0         npn13G2 Nx=1
xq_rn5       rd_n      c2n       0         0         npn13G2 Nx=1
xq_rn6       rd_n      c2n       0         0         npn13G2 Nx=1
xq_rn7       rd_n      c2n       0         0         npn13G2 Nx=1
xq_rn8       rd_n      c2n       0         0         npn13G2 Nx=1
xq_rn9       rd_n      c2n       0         0         npn13G2 Nx=1
xq_rn10      rd_n      c2n       0         0         npn13G2 Nx=1
xq_rn11      rd_n      c2n       0         0         npn13G2 Nx=1
xq_rn12      rd_n      c2n       0         0         npn13G2 Nx=1
xq_rn13      rd_n      c2n       0         0         npn13G2 Nx=1
xq_rn14      rd_n      c2n       0         0         npn13G2 Nx=1
xq_rn15      rd_n      c2n       0         0         npn13G2 Nx=1
xq_rn16      rd_n      c2n       0         0         npn13G2 Nx=1

* temperature in C as a voltage, for VT
btemp        temp_c    0         v = temper

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(uin) v(temp_c) v(s_up) v(s_un) i(vrp) i(vrn) i(vint) v(c1p) v(c1n) v(c2p) v(c2n)
+ v(k_1p) v(k_2p) v(e_1p) v(e_1n) v(e_2p) v(e_2n) v(e_up) v(e_un)
+ v(xint1.d_p) v(xint1.d_n) v(xint2.d_p) v(xint2.d_n) v(xintu.d_p) v(xintu.d_n)
+ v(xint1.f_k) v(xint2.f_k) v(xintu.f_k) v(f_u1) v(f_x1) v(f_x2)

* rest point
op
let nvt = 1.018*(1 + 1.5e-4*(v(temp_c) - 27))*8.617333e-5*(v(temp_c) + 273.15)
let x2p_ua = i(vrp)*1e6
let x2n_ua = i(vrn)*1e6
let x1p_ua = x2p_ua*exp((v(c1p) - v(c2p))/nvt)
let x1n_ua = x2n_ua*exp((v(c1n) - v(c2n))/nvt)
let isup_ma = i(vint)*1e3
let vk1_v = v(k_1p)
let ve1_v = v(e_1p)
echo "x1p_ua = $&x1p_ua"
echo "x1n_ua = $&x1n_ua"
echo "x2p_ua = $&x2p_ua"
echo "x2n_ua = $&x2n_ua"
echo "isup_ma = $&isup_ma"
echo "vk1_v = $&vk1_v"
echo "ve1_v = $&ve1_v"

* response to u
ac dec 40 1meg 10g
let hr = real(i(vrp) - i(vrn))
let hi = imag(i(vrp) - i(vrn))
let x1r = real(v(c1p) - v(c1n))
let x1i = imag(v(c1p) - v(c1n))
let kr = real(v(k_1p)/v(c1p))
let ki = imag(v(k_1p)/v(c1p))
let sr = real(v(s_up) - v(s_un))
let si = imag(v(s_up) - v(s_un))
wrdata integ_ac.txt hr hi x1r x1i kr ki sr si

* full-scale tone, three periods after one of settling
tran 0.1n 800n 200n 0.1n
let y = i(vrp) - i(vrn)
let x2p = i(vrp)
let x2n = i(vrn)
* integ.py reads these columns by position, grouped for the VCE check
wrdata integ_tone.txt y x2p x2n v(c1p) v(c1n) v(c2p) v(c2n)
+ v(e_1p) v(e_1n) v(e_2p) v(e_2n) v(e_up) v(e_un)
+ v(xint1.d_p) v(xint1.d_n) v(xint2.d_p) v(xint2.d_n) v(xintu.d_p) v(xintu.d_n)
+ v(xint1.f_k) v(xint1.f_k) v(xint2.f_k) v(xint2.f_k) v(xintu.f_k) v(xintu.f_k)
+ v(e_1p) v(e_1n) v(e_2p) v(e_2n) v(e_up) v(e_un)
+ v(f_u1) v(f_x1) v(f_u1) v(f_x1) v(f_x2) v(f_x2)
+ v(c1p) v(c1p) v(c1n) v(c1n) v(c2p) v(c2n)
.endc

.end
