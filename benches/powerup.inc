* ----------------------------------------------------------------------------
* powerup.inc    enable ramp and operating point hints
* ----------------------------------------------------------------------------

* The supply and enable ramp from 0 V for the first transient and are held
* at vdd for the operating point.
.param supply_from=0
venable  en_drive 0        pwl(0 {vdd * supply_from} 10n {vdd})

* Every net of the macro gets a .nodeset from the end of a power-up ramp of
* the same run. The reference's ratio-side cascode gate (core_g) is made from
* the PTAT current that this cascode itself passes. Gmin stepping, source
* stepping and ngspice's transient operating point lost that turn-on for some
* mismatch samples at ss_cold, while the ramp reached the normal state. In
* short range the open bank switches leave their bottom plates on little
* more than junction leakage, and the plain operating point of the noise
* deck fell to a transient one there.
.include $ROOT/benches/op_hints.inc
