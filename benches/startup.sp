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

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------

.option method=gear reltol=1e-4
.tran 1n {tramp_us*1u + 2u} 0 50n

.control
set num_threads=1
save i(vunit)
run
let iref = i(vunit)
let iref_ua = iref[length(iref) - 1] * 1e6
echo "iref_ua = $&iref_ua"
.endc

.end
