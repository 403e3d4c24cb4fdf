gyrologfilter differential small-signal response, self-heating on
* ----------------------------------------------------------------------------
* ac_selft.sp    ac bench with the kit's self-heating restored
* ----------------------------------------------------------------------------

.param vcm_in=1.5
.include $ROOT/benches/harness.inc
.include $ROOT/cells/gyrologfilter.spice

* Kit default restored after the harness, which turns self-heating off.
.param hbt_selft=1

.include $ROOT/benches/ac_body.inc

.end
