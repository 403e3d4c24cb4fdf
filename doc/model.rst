.. ---------------------------------------------------------------------------
.. model.rst    Verilog-A model and its agreement with the transistors
.. ---------------------------------------------------------------------------

Verilog-A model
===============

1. Design
---------

model/gyrologfilter.va holds the filter as the state equations of the
architecture (section 2) in Verilog-A, compiled by OpenVAF and loaded with
pre_osdi. Four state nodes carry x1+, x1-, x2+ and x2- in amperes, held by
the cross copies (c1 = 2 - sqrt(2), c2 = 1, no hold injectors). The input
current (vinp - vinn)/Rin passes a knee u/(1 + (u/IL)^16)^(1/16) with
IL = 240 uA, then the cubic term u + a3 u^3, then the exact split
sqrt(Iq^2 + u^2/4) +- u/2. The output copies sink gain times x2- from outp
and x2+ from outn, so the load stays in the testbench. The supply current
flows from vdd to vss, and a wake state tau_wake ds/dt = en/vdd - s scales
I0, Iq and the supply current. tau_wake keeps its default of 20 ns and is
not taken from a run.

2. Parameters
-------------

The model bench (``signoff sim signoff/gyrologfilter.toml model``) takes
every parameter from block runs at its own corner, never from the filter's
ac run that it is judged against. The table lists the sources.

========== ===============================================================
Parameter  Block run
========== ===============================================================
fc, q      both integrators on the extracted core, fed by an exact split:
           x2/x1 with the input driven gives integrator 2, x1 and x2 with
           a current injected on the x2 capacitors give integrator 1, and
           the damping d is the sink current over the follower's I0
a3, rin    V-to-I and splitter, 5 MHz full-scale tone, 40 ns lead-in and
           one period, sign from the phase of the third harmonic, fitted
           with the knee in place, rin from the small-signal gain
iq, i0     the same runs, from the follower currents and a P unit
gain       output copies over u at 1 MHz in the core run
isupply    block ammeters of both runs
========== ===============================================================

3. Agreement with the transistors
---------------------------------

The model bench compares the model's -3 dB frequency with the filter's own
ac run (extracted core, other blocks schematic) at the same corner, and its
Q, third harmonic at 5 MHz full scale and supply current beside it. The
table gives the run of each corner on the committed circuit.

========================== ======== ======== ========
Figure                     tt       ss_cold  ff_hot
========================== ======== ======== ========
fc_error_pct               0.40     0.45     0.18
f3db, filter (MHz)         48.753   40.393   59.394
f3db, model (MHz)          48.559   40.212   59.285
Q, filter                  0.709    0.707    0.710
Q, model                   0.717    0.714    0.720
HD3, filter (dBc)          -49.5    -48.0    -52.3
HD3, model (dBc)           -59.4    -77.4    -55.4
supply error (%)           -0.013   -0.008   -0.016
block f0 (MHz)             47.96    39.84    58.30
block d                    1.491    1.492    1.492
excess phase 1 (deg)       2.92     2.68     3.36
excess phase 2 (deg)       0.80     0.78     0.91
a3 (1/mA^2)                -0.168   -0.024   -0.226
run time (s)               75       84       49
========================== ======== ======== ========

The model's third harmonic misses the filter's by 3 to 29 dB, always low.
a3 holds only the part of the V-to-I and splitter distortion that is in
phase with a cubic term, and the integrators' own distortion (base current
of the capacitor nodes, about -47 dBc by the architecture's estimate) is
not in the model. At ss_cold most of the splitter's -62.7 dBc third harmonic
lies in quadrature, so a3 is small there.

One transistor tone at 1.5 times full scale (tt, the model bench's filter
tone deck, one run outside CI) gave -31.9 dBc THD and -33.3 dBc third
harmonic, against -36.1 and -37.1 dBc from the model, so the knee bends
about 4 dB later than the transistors.

4. Long sweeps
--------------

``make model-sweeps`` runs the model bench at tt and then model/sweeps.py
on its parameters, and writes doc/model_sweeps.csv and
doc/plots/model_thd_amplitude.png. Every figure there comes from the model.
THD against amplitude (0.1 to 1.5 of full scale), THD against frequency (1
to 30 MHz), IM3 of two half-scale tones at 9 and 10 MHz and a 20-period
spectrum are run. The dynamic range from the transistors' .noise density
and the SNR against amplitude from .noise at DC inputs are not run yet.
