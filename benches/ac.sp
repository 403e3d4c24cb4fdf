gyrologfilter differential small-signal response
* ----------------------------------------------------------------------------
* ac.sp    cutoff, peaking, Q and integrator 2 excess phase of the filter
* ----------------------------------------------------------------------------

.param vcm_in=1.5
.include $ROOT/benches/harness.inc
.include $ROOT/cells/gyrologfilter.spice

.include $ROOT/benches/ac_body.inc

.end
