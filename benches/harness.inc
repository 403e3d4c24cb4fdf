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

xdut     vdd      0        en       inp      inn      outp     outn     gyrologfilter
