* ----------------------------------------------------------------------------
* harness.inc    macro with its source, supply and load
* ----------------------------------------------------------------------------
* The deck sets vcm_in, drives node drive (volts, differential) and en_drive.

* Self-heating off, because the npn13G2 thermal nodes stop the operating
* point from converging at ss_cold and slow every transient. No unit
* dissipates more than about 40 uW, which heats it by about 0.5 K.
.param hbt_selft=0

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

* A deck that sets supply_from=0 ramps the supply from 0 V in 10 ns.
.param supply_from=1
vsupply  supply   0        pwl(0 {vdd * supply_from} 10n {vdd})
rsupply  supply   vdd      1

* ----------------------------------------------------------------------------
* Transimpedance stage, 50 ohm per side
* ----------------------------------------------------------------------------

vcommon  common   0        {vcm_in}
esourcep sourcep  common   drive    0    0.5
esourcen sourcen  common   drive    0    -0.5
rsourcep sourcep  inp      50
rsourcen sourcen  inn      50

* ----------------------------------------------------------------------------
* Enable through 100 ohm
* ----------------------------------------------------------------------------

renable  en_drive en       100

* ----------------------------------------------------------------------------
* Mode and trim pins through 100 ohm, CMOS levels referred to vdd
* ----------------------------------------------------------------------------

* sr is 0 or 1 and trim is the code on trim5..trim0, 0 to 63 (0 gives the
* default code). A deck that changes them while running sets sr_at or
* trim_at and the values after, sr_next and trim_next; the default change
* times lie beyond every transient here.
.param sr=0 trim=0 sr_at=1 sr_next=0 trim_at=1 trim_next=0
.param pin_edge=1n
vsr_level sr_level 0 pwl(0 {sr} {sr_at} {sr} {sr_at + pin_edge} {sr_next})
esr      sr_drive 0        vol='v(vdd) * v(sr_level)'
rsr      sr_drive sr       100
vtrim0_level trim0_level 0 pwl(0 {floor(trim / 1) - 2 * floor(trim / 2)}
+        {trim_at} {floor(trim / 1) - 2 * floor(trim / 2)}
+        {trim_at + pin_edge} {floor(trim_next / 1) - 2 * floor(trim_next / 2)})
etrim0   trim0_drive 0   vol='v(vdd) * v(trim0_level)'
rtrim0   trim0_drive trim0    100
vtrim1_level trim1_level 0 pwl(0 {floor(trim / 2) - 2 * floor(trim / 4)}
+        {trim_at} {floor(trim / 2) - 2 * floor(trim / 4)}
+        {trim_at + pin_edge} {floor(trim_next / 2) - 2 * floor(trim_next / 4)})
etrim1   trim1_drive 0   vol='v(vdd) * v(trim1_level)'
rtrim1   trim1_drive trim1    100
vtrim2_level trim2_level 0 pwl(0 {floor(trim / 4) - 2 * floor(trim / 8)}
+        {trim_at} {floor(trim / 4) - 2 * floor(trim / 8)}
+        {trim_at + pin_edge} {floor(trim_next / 4) - 2 * floor(trim_next / 8)})
etrim2   trim2_drive 0   vol='v(vdd) * v(trim2_level)'
rtrim2   trim2_drive trim2    100
vtrim3_level trim3_level 0 pwl(0 {floor(trim / 8) - 2 * floor(trim / 16)}
+        {trim_at} {floor(trim / 8) - 2 * floor(trim / 16)}
+        {trim_at + pin_edge} {floor(trim_next / 8) - 2 * floor(trim_next / 16)})
etrim3   trim3_drive 0   vol='v(vdd) * v(trim3_level)'
rtrim3   trim3_drive trim3    100
vtrim4_level trim4_level 0 pwl(0 {floor(trim / 16) - 2 * floor(trim / 32)}
+        {trim_at} {floor(trim / 16) - 2 * floor(trim / 32)}
+        {trim_at + pin_edge} {floor(trim_next / 16) - 2 * floor(trim_next / 32)})
etrim4   trim4_drive 0   vol='v(vdd) * v(trim4_level)'
rtrim4   trim4_drive trim4    100
vtrim5_level trim5_level 0 pwl(0 {floor(trim / 32) - 2 * floor(trim / 64)}
+        {trim_at} {floor(trim / 32) - 2 * floor(trim / 64)}
+        {trim_at + pin_edge} {floor(trim_next / 32) - 2 * floor(trim_next / 64)})
etrim5   trim5_drive 0   vol='v(vdd) * v(trim5_level)'
rtrim5   trim5_drive trim5    100

* ----------------------------------------------------------------------------
* ADC driver input
* ----------------------------------------------------------------------------

vadc     adc      0        1.2
rloadp   outp     adc      200
rloadn   outn     adc      200
cloadp   outp     adc      0.5p
cloadn   outn     adc      0.5p

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------

xdut     vdd      0        en       sr       trim0    trim1    trim2    trim3
+        trim4    trim5    inp      inn      outp     outn     gyrologfilter
