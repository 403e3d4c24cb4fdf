gyrologfilter V-to-I and splitter block bench
* ----------------------------------------------------------------------------
* split.sp    V-to-I and splitter gain, product, THD and delay
* ----------------------------------------------------------------------------

.param vcm_in=1.5
.param tone=0.4

* Self-heating off, as in the whole-filter testbenches, because the npn13G2
* thermal nodes stop the operating point of the reference.
.param hbt_selft=0

* ----------------------------------------------------------------------------
* Supply and enable
* ----------------------------------------------------------------------------

vsup     sup      0        {vdd}
rsup     sup      vdd      1
ren      vdd      en       100
* ammeter for the V-to-I and splitter
vblk     vdd      vdd_blk  0

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------

* DC sweep and tone in series, split about vcm_in
vcm      cm_src   0        {vcm_in}
vdiff    diff_dc  0        dc 0 ac 1
vtone    diff     diff_dc  sin(0 {tone} 5meg)
eip      inp_src  cm_src   diff     0        0.5
ein      inn_src  cm_src   diff     0        -0.5
rinp     inp_src  inp      50
rinn     inn_src  inn      50

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------

xenable  vdd      0        en       pd       pd_b     gyro_enable
xref     vdd      0        pd       pd_b     vbp0     vbpq     vbn0     vbnq     vcn      vcn1     gyro_ptat
xvtoi    vdd_blk  0        pd       pd_b     inp      inn      ia       ib       vbpq     gyro_vtoi
xsplit   vdd_blk  0        pd       pd_b     ia       ib       kup      kun      vbp0     vbpq     vcn      vcn1     gyro_split

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* Each K node drives a 16-unit follower onto a node held at VBE16(40 uA).
* The collector currents are then I0/40 uA times u+ and u-, which is u+ and
* u- at tt. The *_norm figures divide I0 out and refer the product to the
* measured Iq, for the other corners.
ihold    0        hold_d   40u
xq_h1    hold_d   hold_d   0        0        npn13G2 Nx=1
xq_h2    hold_d   hold_d   0        0        npn13G2 Nx=1
xq_h3    hold_d   hold_d   0        0        npn13G2 Nx=1
xq_h4    hold_d   hold_d   0        0        npn13G2 Nx=1
xq_h5    hold_d   hold_d   0        0        npn13G2 Nx=1
xq_h6    hold_d   hold_d   0        0        npn13G2 Nx=1
xq_h7    hold_d   hold_d   0        0        npn13G2 Nx=1
xq_h8    hold_d   hold_d   0        0        npn13G2 Nx=1
xq_h9    hold_d   hold_d   0        0        npn13G2 Nx=1
xq_h10   hold_d   hold_d   0        0        npn13G2 Nx=1
xq_h11   hold_d   hold_d   0        0        npn13G2 Nx=1
xq_h12   hold_d   hold_d   0        0        npn13G2 Nx=1
xq_h13   hold_d   hold_d   0        0        npn13G2 Nx=1
xq_h14   hold_d   hold_d   0        0        npn13G2 Nx=1
xq_h15   hold_d   hold_d   0        0        npn13G2 Nx=1
xq_h16   hold_d   hold_d   0        0        npn13G2 Nx=1
ehold    hold     0        hold_d   0        1

xq_lu1   col_u    kup      hold     0        npn13G2 Nx=1
xq_lu2   col_u    kup      hold     0        npn13G2 Nx=1
xq_lu3   col_u    kup      hold     0        npn13G2 Nx=1
xq_lu4   col_u    kup      hold     0        npn13G2 Nx=1
xq_lu5   col_u    kup      hold     0        npn13G2 Nx=1
xq_lu6   col_u    kup      hold     0        npn13G2 Nx=1
xq_lu7   col_u    kup      hold     0        npn13G2 Nx=1
xq_lu8   col_u    kup      hold     0        npn13G2 Nx=1
xq_lu9   col_u    kup      hold     0        npn13G2 Nx=1
xq_lu10  col_u    kup      hold     0        npn13G2 Nx=1
xq_lu11  col_u    kup      hold     0        npn13G2 Nx=1
xq_lu12  col_u    kup      hold     0        npn13G2 Nx=1
xq_lu13  col_u    kup      hold     0        npn13G2 Nx=1
xq_lu14  col_u    kup      hold     0        npn13G2 Nx=1
xq_lu15  col_u    kup      hold     0        npn13G2 Nx=1
xq_lu16  col_u    kup      hold     0        npn13G2 Nx=1

xq_ln1   col_n    kun      hold     0        npn13G2 Nx=1
xq_ln2   col_n    kun      hold     0        npn13G2 Nx=1
xq_ln3   col_n    kun      hold     0        npn13G2 Nx=1
xq_ln4   col_n    kun      hold     0        npn13G2 Nx=1
xq_ln5   col_n    kun      hold     0        npn13G2 Nx=1
xq_ln6   col_n    kun      hold     0        npn13G2 Nx=1
xq_ln7   col_n    kun      hold     0        npn13G2 Nx=1
xq_ln8   col_n    kun      hold     0        npn13G2 Nx=1
xq_ln9   col_n    kun      hold     0        npn13G2 Nx=1
xq_ln10  col_n    kun      hold     0        npn13G2 Nx=1
xq_ln11  col_n    kun      hold     0        npn13G2 Nx=1
xq_ln12  col_n    kun      hold     0        npn13G2 Nx=1
xq_ln13  col_n    kun      hold     0        npn13G2 Nx=1
xq_ln14  col_n    kun      hold     0        npn13G2 Nx=1
xq_ln15  col_n    kun      hold     0        npn13G2 Nx=1
xq_ln16  col_n    kun      hold     0        npn13G2 Nx=1
vcolu    col_u    0        1.5
vcoln    col_n    0        1.5

* P units on the bias lines
xunit0   unit0    vbp0     vdd      vdd      sg13_hv_pmos w=8u l=2u ng=2
vunit0   unit0    0        1.5
xunitq   unitq    vbpq     vdd      vdd      sg13_hv_pmos w=8u l=2u ng=2
vunitq   unitq    0        1.5

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

.option method=gear reltol=1e-4

.control
set num_threads=1
save i(vcolu) i(vcoln) i(vblk) i(vunit0) i(vunitq)
+ xvtoi.col_a xvtoi.emit_a xvtoi.col_b xvtoi.emit_b xvtoi.cas_g ia ib
+ xsplit.n1 xsplit.n2 xsplit.turn_a xsplit.turn_b xsplit.stack xsplit.stack_m
+ xsplit.fol_1 xsplit.fol_2 xsplit.emit_u xsplit.emit_n xsplit.jun_u xsplit.jun_n
+ xsplit.fol_u xsplit.fol_n kup kun

* ----------------------------------------------------------------------------
* Rest and DC transfer
* ----------------------------------------------------------------------------

dc vdiff -0.4 0.4 0.05

* halves and product, (40 uA)^2 = 1.6e-9 A^2
let up = -i(vcolu)
let un = -i(vcoln)
let up_ua = up[8] * 1e6
let un_ua = un[8] * 1e6
let prod_err_pct = (up[8] * un[8] / 1.6e-9 - 1) * 100
let prod_err_neg_pct = (up[0] * un[0] / 1.6e-9 - 1) * 100
let prod_err_pos_pct = (up[16] * un[16] / 1.6e-9 - 1) * 100
echo "up_ua = $&up_ua"
echo "un_ua = $&un_ua"
echo "prod_err_pct = $&prod_err_pct"
echo "prod_err_neg_pct = $&prod_err_neg_pct"
echo "prod_err_pos_pct = $&prod_err_pos_pct"

* gain over full scale and about zero
let udiff = up - un
let gain_ua_v = (udiff[16] - udiff[0]) / 0.8 * 1e6
let gain0_ua_v = (udiff[9] - udiff[7]) / 0.1 * 1e6
let offset_ua = udiff[8] * 1e6
echo "gain_ua_v = $&gain_ua_v"
echo "gain0_ua_v = $&gain0_ua_v"
echo "offset_ua = $&offset_ua"

* bias lines and figures referred to them
let i0_ua = i(vunit0)[8] * 4e6
let iq_ua = i(vunitq)[8] * 4e6
let up_norm_ua = up_ua * 40 / i0_ua
let un_norm_ua = un_ua * 40 / i0_ua
let prod_norm_pct = (up_norm_ua * un_norm_ua / iq_ua^2 - 1) * 100
let gain_norm_ua_v = gain0_ua_v * 40 / i0_ua * 40 / iq_ua
echo "i0_ua = $&i0_ua"
echo "iq_ua = $&iq_ua"
echo "up_norm_ua = $&up_norm_ua"
echo "un_norm_ua = $&un_norm_ua"
echo "prod_norm_pct = $&prod_norm_pct"
echo "gain_norm_ua_v = $&gain_norm_ua_v"

* supply and operating point
let idd_ua = i(vblk)[8] * 1e6
let vce_in_v = v(xvtoi.col_a)[8] - v(xvtoi.emit_a)[8]
let ia_v = v(ia)[8]
let cas_g_v = v(xvtoi.cas_g)[8]
let n1_v = v(xsplit.n1)[8]
let kup_v = v(kup)[8]
echo "idd_ua = $&idd_ua"
echo "vce_in_v = $&vce_in_v"
echo "ia_v = $&ia_v"
echo "cas_g_v = $&cas_g_v"
echo "n1_v = $&n1_v"
echo "kup_v = $&kup_v"

* ----------------------------------------------------------------------------
* Group delay at 50 MHz
* ----------------------------------------------------------------------------

ac lin 3 49meg 51meg
let h = i(vcoln) - i(vcolu)
let ph = cph(h)
let gd_ps = -(ph[2] - ph[0]) / (2 * pi * 2e6) * 1e12
let gain50_ua_v = mag(h)[1] * 1e6
echo "gd_ps = $&gd_ps"
echo "gain50_ua_v = $&gain50_ua_v"

* ----------------------------------------------------------------------------
* Full-scale 5 MHz tone
* ----------------------------------------------------------------------------

* last two of four periods
tran 0.25n 800n 400n 0.25n

* largest and smallest VCE in the two cells
let vce_max = 0
let vce_min = 10
let vce = v(xvtoi.col_a) - v(xvtoi.emit_a)
let vce_max = (vce_max + vecmax(vce) + abs(vce_max - vecmax(vce))) / 2
let vce_min = (vce_min + vecmin(vce) - abs(vce_min - vecmin(vce))) / 2
let vce = v(xvtoi.col_b) - v(xvtoi.emit_b)
let vce_max = (vce_max + vecmax(vce) + abs(vce_max - vecmax(vce))) / 2
let vce_min = (vce_min + vecmin(vce) - abs(vce_min - vecmin(vce))) / 2
let vce = v(xsplit.n1)
let vce_max = (vce_max + vecmax(vce) + abs(vce_max - vecmax(vce))) / 2
let vce_min = (vce_min + vecmin(vce) - abs(vce_min - vecmin(vce))) / 2
let vce = v(xsplit.n2)
let vce_max = (vce_max + vecmax(vce) + abs(vce_max - vecmax(vce))) / 2
let vce_min = (vce_min + vecmin(vce) - abs(vce_min - vecmin(vce))) / 2
let vce = v(xsplit.turn_a)
let vce_max = (vce_max + vecmax(vce) + abs(vce_max - vecmax(vce))) / 2
let vce_min = (vce_min + vecmin(vce) - abs(vce_min - vecmin(vce))) / 2
let vce = v(xsplit.turn_b)
let vce_max = (vce_max + vecmax(vce) + abs(vce_max - vecmax(vce))) / 2
let vce_min = (vce_min + vecmin(vce) - abs(vce_min - vecmin(vce))) / 2
let vce = v(xsplit.stack) - v(xsplit.stack_m)
let vce_max = (vce_max + vecmax(vce) + abs(vce_max - vecmax(vce))) / 2
let vce_min = (vce_min + vecmin(vce) - abs(vce_min - vecmin(vce))) / 2
let vce = v(xsplit.stack_m)
let vce_max = (vce_max + vecmax(vce) + abs(vce_max - vecmax(vce))) / 2
let vce_min = (vce_min + vecmin(vce) - abs(vce_min - vecmin(vce))) / 2
let vce = v(xsplit.fol_1) - v(xsplit.n1)
let vce_max = (vce_max + vecmax(vce) + abs(vce_max - vecmax(vce))) / 2
let vce_min = (vce_min + vecmin(vce) - abs(vce_min - vecmin(vce))) / 2
let vce = v(xsplit.fol_2) - v(xsplit.n2)
let vce_max = (vce_max + vecmax(vce) + abs(vce_max - vecmax(vce))) / 2
let vce_min = (vce_min + vecmin(vce) - abs(vce_min - vecmin(vce))) / 2
let vce = v(xsplit.emit_u)
let vce_max = (vce_max + vecmax(vce) + abs(vce_max - vecmax(vce))) / 2
let vce_min = (vce_min + vecmin(vce) - abs(vce_min - vecmin(vce))) / 2
let vce = v(xsplit.emit_n)
let vce_max = (vce_max + vecmax(vce) + abs(vce_max - vecmax(vce))) / 2
let vce_min = (vce_min + vecmin(vce) - abs(vce_min - vecmin(vce))) / 2
let vce = v(xsplit.jun_u)
let vce_max = (vce_max + vecmax(vce) + abs(vce_max - vecmax(vce))) / 2
let vce_min = (vce_min + vecmin(vce) - abs(vce_min - vecmin(vce))) / 2
let vce = v(xsplit.jun_n)
let vce_max = (vce_max + vecmax(vce) + abs(vce_max - vecmax(vce))) / 2
let vce_min = (vce_min + vecmin(vce) - abs(vce_min - vecmin(vce))) / 2
let vce = v(xsplit.fol_u) - v(xsplit.emit_u)
let vce_max = (vce_max + vecmax(vce) + abs(vce_max - vecmax(vce))) / 2
let vce_min = (vce_min + vecmin(vce) - abs(vce_min - vecmin(vce))) / 2
let vce = v(xsplit.fol_n) - v(xsplit.emit_n)
let vce_max = (vce_max + vecmax(vce) + abs(vce_max - vecmax(vce))) / 2
let vce_min = (vce_min + vecmin(vce) - abs(vce_min - vecmin(vce))) / 2
echo "vce_max_v = $&vce_max"
echo "vce_min_v = $&vce_min"
let vce_in_max = vecmax(v(xvtoi.col_a) - v(xvtoi.emit_a))
let vce_in_min = vecmin(v(xvtoi.col_a) - v(xvtoi.emit_a))
echo "vce_in_max_v = $&vce_in_max"
echo "vce_in_min_v = $&vce_in_min"
let up_min_ua = vecmin(-i(vcolu)) * 1e6
let up_max_ua = vecmax(-i(vcolu)) * 1e6
let prod_max = vecmax(i(vcolu) * i(vcoln)) / 1.6e-9
let prod_min = vecmin(i(vcolu) * i(vcoln)) / 1.6e-9
echo "up_min_ua = $&up_min_ua"
echo "up_max_ua = $&up_max_ua"
echo "prod_tone_max = $&prod_max"
echo "prod_tone_min = $&prod_min"

* harmonics by projection over exactly two periods
let ud = i(vcoln) - i(vcolu)
linearize ud
let npts = 1600
let x = ud[0,1599]
let tt_ = time[0,1599] - time[0]
let w1 = 2 * pi * 5e6 * tt_
let h1 = sqrt(mean(x * cos(w1))^2 + mean(x * sin(w1))^2)
let h2 = sqrt(mean(x * cos(2 * w1))^2 + mean(x * sin(2 * w1))^2)
let h3 = sqrt(mean(x * cos(3 * w1))^2 + mean(x * sin(3 * w1))^2)
let h4 = sqrt(mean(x * cos(4 * w1))^2 + mean(x * sin(4 * w1))^2)
let h5 = sqrt(mean(x * cos(5 * w1))^2 + mean(x * sin(5 * w1))^2)
let h7 = sqrt(mean(x * cos(7 * w1))^2 + mean(x * sin(7 * w1))^2)
let fund_ua = 2 * h1 * 1e6
let thd_dbc = 10 * log10((h2^2 + h3^2 + h4^2 + h5^2 + h7^2) / h1^2)
let hd2_dbc = 20 * log10(h2 / h1)
let hd3_dbc = 20 * log10(h3 / h1)
echo "fund_ua = $&fund_ua"
echo "thd_dbc = $&thd_dbc"
echo "hd2_dbc = $&hd2_dbc"
echo "hd3_dbc = $&hd3_dbc"
.endc

.end
