<!-- ------------------------------------------------------------------------
     README.md    gyrologfilter overview and commands
     ------------------------------------------------------------------------ -->

# gyrologfilter

gyrologfilter is a class-AB log-domain second-order Butterworth low-pass
filter with a 50 MHz cutoff on IHP SG13G2, for an automotive lidar receiver
between the transimpedance stage and the ADC driver. Each state is a pair of
npn13G2 collector currents held near x+ x- = Iq^2, so a tone of four times
the quiescent current passes without either half cutting off. It runs from
3.0 to 3.6 V over -40 to 125 C and sleeps between lidar frames.

The datasheet, doc/datasheet.rst, gives the blocks, pins, operating
conditions, characteristics by corner and crossing, the cutoff under
mismatch, the application notes and the open items, each figure with the
run that made it. signoff/pending lists every open row and part.

## Commands

A fresh machine needs the IHP SG13G2 kit under $PDK_ROOT, ngspice 45 and the
project's sign-off tool `signoff` on the PATH. The sign-off tool runs the
benches and judges them. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is on the pending list,
signoff/pending.

The first command installs the Python packages, simulates the whole filter
at the typical corner (ac, pulse and tone benches) and writes the response
plots doc/plots/response.png and doc/plots/pulse.png.

    python3 -m pip install numpy scipy pytest matplotlib gdstk && make layout sim

The second command does the set-up and runs the tests: it draws and extracts
gyro_core, then runs the pytest suite, the sign-off run of both
configurations (signoff/gyrologfilter.toml for the filter, signoff/gyro_core.toml
for the drawn core) and a print of signoff/pending.

    .ci/run

`make layout` writes build/gds/gyro_core.gds and its extracted netlist,
`make layout-plot` redraws doc/plots/gyro_core_layout.png, `make crossings`
runs each block's shortest bench at the crossings of the specification's
ranges, `make blocks` runs the block benches at the typical corner,
`make samples` the full-scale tone on ten mismatch samples,
`make sensitivity` the second harmonic per unit step of each + path,
`make probes` rewrites the VCE probe lists after a change to the cells, and
`make tables` rewrites the device tables in tables/ from ngspice sweeps.

The datasheet's own runs are not part of CI. `make noise-snr` runs .noise
at DC inputs of 0, 0.5 and 1 of full scale at each corner
(benches/datasheet.toml, 9 ngspice runs) and rewrites
doc/results/noise_snr.txt. `make datasheet-plots` runs it and the layout
plot first, then the ac bench at the corners and crossings, the wake bench
at the corners and the tone at five amplitudes at tt (17 more runs), and
redraws the datasheet's curves in doc/plots/.

These targets are not part of CI, although the sign-off run holds the model
bench at every corner and runs model/check.py on the damping fault.
`make model-bench` runs the model bench at the three corners, which takes
the Verilog-A model's parameters from block runs and compares its cutoff
with the filter's ac run, `make model-sweeps` runs the model's long sweeps
at tt into doc/model_sweeps.csv, and `make model-check` checks at ff_hot
that the model's cutoff from block runs lies in the window.
`make samples-corners` runs the ac bench on ten mismatch samples at ss_cold
and ff_hot, and `make selfheating` runs the ac bench and a power-up from
0 V at tt with the kit's self-heating on.
