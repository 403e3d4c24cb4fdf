gyrologfilter output stage
* ----------------------------------------------------------------------------
* out.sp    output stage with x2 pair driven from the bench
* ----------------------------------------------------------------------------

.param iq=40u ypk=160u ftone=5meg t0=1.2u

* Self-heating off, as in the whole-filter testbenches, because the npn13G2
* thermal nodes stop the operating point of the reference.
.param hbt_selft=0

* ----------------------------------------------------------------------------
* Supply and enable
* ----------------------------------------------------------------------------

* The dc value serves the operating point of the AC runs, and the ramp
* starts the transient from 0 V.
vsup     sup      0        dc {vdd} pwl(0 0 10n {vdd})
rsup     sup      vdd      1
ren      vdd      en       100

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------

xenable  vdd      0        en       pd       pd_b     gyro_enable
xref     vdd      0        pd       pd_b     vbp0     vbpq     vbn0     vbnq     vcn      vcn1     gyro_ptat

vidd     vdd      vdd_out  0
vinp     x2p      x2p_in   0
vinn     x2n      x2n_in   0
xout     vdd_out  0        pd       x2p_in   x2n_in   outp     outn     vbpq     gyro_out

* ----------------------------------------------------------------------------
* ADC driver input
* ----------------------------------------------------------------------------

vload    load_cm  0        1.2
rlp      outp     load_cm  200
rln      outn     load_cm  200
clp      outp     0        0.5p
cln      outn     0        0.5p

* ----------------------------------------------------------------------------
* x2 pair
* ----------------------------------------------------------------------------

* The halves keep x2+ x2- = iq^2 while x2+ - x2- follows the tone, which
* starts at t0 after the reference has settled.
bxp      0        x2p      i = {ypk}*sin(2*pi*{ftone}*(time-{t0}))*u(time-{t0})/2
+                              + sqrt(({ypk}*sin(2*pi*{ftone}*(time-{t0}))*u(time-{t0})/2)^2 + {iq}*{iq})
bxn      0        x2n      i = -{ypk}*sin(2*pi*{ftone}*(time-{t0}))*u(time-{t0})/2
+                              + sqrt(({ypk}*sin(2*pi*{ftone}*(time-{t0}))*u(time-{t0})/2)^2 + {iq}*{iq})
iacp     0        x2p      dc 0 ac 0.5u
iacn     0        x2n      dc 0 ac 0.5u 180

* 16-unit diodes standing for the readouts
* The collectors return through vsensp and vsensn, so the measured x2 halves
* exclude base current and the node capacitance.
vsensp   x2p      dio_p    0
vsensn   x2n      dio_n    0
xq_dp1   dio_p    x2p      0        0        npn13G2 Nx=1
xq_dp2   dio_p    x2p      0        0        npn13G2 Nx=1
xq_dp3   dio_p    x2p      0        0        npn13G2 Nx=1
xq_dp4   dio_p    x2p      0        0        npn13G2 Nx=1
xq_dp5   dio_p    x2p      0        0        npn13G2 Nx=1
xq_dp6   dio_p    x2p      0        0        npn13G2 Nx=1
xq_dp7   dio_p    x2p      0        0        npn13G2 Nx=1
xq_dp8   dio_p    x2p      0        0        npn13G2 Nx=1
xq_dp9   dio_p    x2p      0        0        npn13G2 Nx=1
xq_dp10  dio_p    x2p      0        0        npn13G2 Nx=1
xq_dp11  dio_p    x2p      0        0        npn13G2 Nx=1
xq_dp12  dio_p    x2p      0        0        npn13G2 Nx=1
xq_dp13  dio_p    x2p      0        0        npn13G2 Nx=1
xq_dp14  dio_p    x2p      0        0        npn13G2 Nx=1
xq_dp15  dio_p    x2p      0        0        npn13G2 Nx=1
xq_dp16  dio_p    x2p      0        0        npn13G2 Nx=1
xq_dn1   dio_n    x2n      0        0        npn13G2 Nx=1
xq_dn2   dio_n    x2n      0        0        npn13G2 Nx=1
xq_dn3   dio_n    x2n      0        0        npn13G2 Nx=1
xq_dn4   dio_n    x2n      0        0        npn13G2 Nx=1
xq_dn5   dio_n    x2n      0        0        npn13G2 Nx=1
xq_dn6   dio_n    x2n      0        0        npn13G2 Nx=1
xq_dn7   dio_n    x2n      0        0        npn13G2 Nx=1
xq_dn8   dio_n    x2n      0        0        npn13G2 Nx=1
xq_dn9   dio_n    x2n      0        0        npn13G2 Nx=1
xq_dn10  dio_n    x2n      0        0        npn13G2 Nx=1
xq_dn11  dio_n    x2n      0        0        npn13G2 Nx=1
xq_dn12  dio_n    x2n      0        0        npn13G2 Nx=1
xq_dn13  dio_n    x2n      0        0        npn13G2 Nx=1
xq_dn14  dio_n    x2n      0        0        npn13G2 Nx=1
xq_dn15  dio_n    x2n      0        0        npn13G2 Nx=1
xq_dn16  dio_n    x2n      0        0        npn13G2 Nx=1

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

.option method=gear reltol=1e-4

.control
set num_threads=1
save vdd vdd_out x2p x2n outp outn i(vidd) i(vinp) i(vinn) i(vsensp) i(vsensn)
+    xout.tail_p xout.tail_n xout.cas_b xout.cas_m

* Transresistance at rest and input load
op
let ib_na = (i(vinp) + i(vinn)) / 2 * 1e9
echo "ib_na = $&ib_na"
ac lin 1 1meg 1meg
let rt_ohm = real((v(outp) - v(outn)) / (i(vsensp) - i(vsensn)))
echo "rt_ohm = $&rt_ohm"

* Group delay at 50 MHz
* The ideal load pole (200 ohm, 0.5 pF) is divided out, so gd_ps is the stage.
ac lin 11 49.5meg 50.5meg
let h = (v(outp) - v(outn)) / (i(vsensp) - i(vsensn))
let zl = 200 / (1 + j(2*pi*frequency*100p))
let ph_all = cph(h)
let ph_out = cph(h / zl)
let gd_ps = -(ph_out[10] - ph_out[0]) / (2*pi*1meg) * 1e12
let gd_load_ps = -(ph_all[10] - ph_all[0]) / (2*pi*1meg) * 1e12
let yin = imag(i(vinp) / v(x2p)) / (2*pi*real(frequency))
let cin_ff = yin[0] * 1e15
echo "gd_ps = $&gd_ps"
echo "gd_load_ps = $&gd_load_ps"
echo "cin_ff = $&cin_ff"

* Tone from a supply ramp at 0 V
tran 0.1n 2.2u 0 0.1n

* Rest figures just before the tone
let vcm = (v(outp) + v(outn)) / 2
let iload = (2.4 - v(outp) - v(outn)) / 200
meas tran vcm_rest find vcm at=1.15u
meas tran idd_rest avg i(vidd) from=0.95u to=1.15u
meas tran iload_rest avg iload from=0.95u to=1.15u
let vcm_rest_v = vcm_rest
let idd_ua = idd_rest * 1e6
let iload_ua = iload_rest * 1e6
echo "vcm_rest_v = $&vcm_rest_v"
echo "idd_ua = $&idd_ua"
echo "iload_ua = $&iload_ua"

* Tone harmonics by correlation over four whole periods, so no window is needed
let vd = v(outp) - v(outn)
let tt0 = time - 1.2u
let c1 = vd * cos(2*pi*5meg*tt0)
let s1 = vd * sin(2*pi*5meg*tt0)
let c2 = vd * cos(4*pi*5meg*tt0)
let s2 = vd * sin(4*pi*5meg*tt0)
let c3 = vd * cos(6*pi*5meg*tt0)
let s3 = vd * sin(6*pi*5meg*tt0)
let c4 = vd * cos(8*pi*5meg*tt0)
let s4 = vd * sin(8*pi*5meg*tt0)
let c5 = vd * cos(10*pi*5meg*tt0)
let s5 = vd * sin(10*pi*5meg*tt0)
meas tran ac1 integ c1 from=1.4u to=2.2u
meas tran as1 integ s1 from=1.4u to=2.2u
meas tran ac2 integ c2 from=1.4u to=2.2u
meas tran as2 integ s2 from=1.4u to=2.2u
meas tran ac3 integ c3 from=1.4u to=2.2u
meas tran as3 integ s3 from=1.4u to=2.2u
meas tran ac4 integ c4 from=1.4u to=2.2u
meas tran as4 integ s4 from=1.4u to=2.2u
meas tran ac5 integ c5 from=1.4u to=2.2u
meas tran as5 integ s5 from=1.4u to=2.2u
let a1 = sqrt(ac1^2 + as1^2)
let a2 = sqrt(ac2^2 + as2^2)
let a3 = sqrt(ac3^2 + as3^2)
let a4 = sqrt(ac4^2 + as4^2)
let a5 = sqrt(ac5^2 + as5^2)
let vpk_mv = a1 * 2 / 0.8u * 1e3
let thd_dbc = 20 * log10(sqrt(a2^2 + a3^2 + a4^2 + a5^2) / a1)
let h3_dbc = 20 * log10(a3 / a1)
echo "vpk_mv = $&vpk_mv"
echo "thd_dbc = $&thd_dbc"
echo "h3_dbc = $&h3_dbc"

* Largest VCE in the stage during the tone
let vce_cp = v(outp) - v(xout.tail_p)
let vce_cn = v(outn) - v(xout.tail_n)
let vce_bu = v(xout.cas_b) - v(xout.cas_m)
meas tran vmax_tp max v(xout.tail_p) from=1.4u to=2.2u
meas tran vmax_tn max v(xout.tail_n) from=1.4u to=2.2u
meas tran vmax_cp max vce_cp from=1.4u to=2.2u
meas tran vmax_cn max vce_cn from=1.4u to=2.2u
meas tran vmax_bu max vce_bu from=1.4u to=2.2u
meas tran vmax_bl max v(xout.cas_m) from=1.4u to=2.2u
meas tran vmin_tp min v(xout.tail_p) from=1.4u to=2.2u
meas tran vmin_tn min v(xout.tail_n) from=1.4u to=2.2u
meas tran vmin_cp min vce_cp from=1.4u to=2.2u
meas tran vmin_cn min vce_cn from=1.4u to=2.2u
let m1 = vmax_tp * (vmax_tp ge vmax_tn) + vmax_tn * (vmax_tp lt vmax_tn)
let m2 = vmax_cp * (vmax_cp ge vmax_cn) + vmax_cn * (vmax_cp lt vmax_cn)
let m3 = vmax_bu * (vmax_bu ge vmax_bl) + vmax_bl * (vmax_bu lt vmax_bl)
let m12 = m1 * (m1 ge m2) + m2 * (m1 lt m2)
let vce_max_v = m12 * (m12 ge m3) + m3 * (m12 lt m3)
let n1 = vmin_tp * (vmin_tp le vmin_tn) + vmin_tn * (vmin_tp gt vmin_tn)
let n2 = vmin_cp * (vmin_cp le vmin_cn) + vmin_cn * (vmin_cp gt vmin_cn)
let vce_min_v = n1 * (n1 le n2) + n2 * (n1 gt n2)
echo "vce_max_v = $&vce_max_v"
echo "vce_min_v = $&vce_min_v"
.endc

.end
