.. ---------------------------------------------------------------------------
.. vtoi_overdrive_vce.rst    V-to-I collectors lifted above full scale
.. ---------------------------------------------------------------------------

V-to-I pair at 2.5 V collector-emitter above full scale
=======================================================

A 5 MHz tone at 1.5 times full scale (0.6 V peak) at tt, run for the
datasheet's THD against amplitude (``make datasheet-plots``, extracted
core), gave -31.94 dBc of THD and a largest VCE of 2.52 V on the V-to-I
input pair (xq_a1 to xq_a4 and xq_b1 to xq_b4), against the specification's
1.5 V. At full scale the same bench gave -49.03 dBc and 1.13 V. The
specification holds VCE and THD at full scale only, so no row fails, but a
lidar return from a near target can overdrive the input.

1. Cause
--------

The run recorded only the VCE range of each device, and the cause below is
read from the cell's bias currents. Each side of the input pair carries
220 uA from its tail, of which the bleed PMOS supplies 100 uA and the
output cascode 120 uA. A differential output of 240 uA peak, 1.5 times
full scale, takes the falling side's cascode current to zero. The bleed
then has no path but the collector node, which rises toward vdd until the
pair's collector-emitter voltage reaches 2.5 V. The output clips at the
same point, which gives the THD.

2. Fix
------

None is made yet. A fix must keep the falling side's cascode conducting,
or clamp its collector, up to the largest input the receiver can deliver,
without adding distortion or noise at full scale. The item stands in
signoff/pending as overdrive_vce.
