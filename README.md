<!-- ------------------------------------------------------------------------
     README.md    gyrologfilter overview and commands
     ------------------------------------------------------------------------ -->

# gyrologfilter

gyrologfilter is a class-AB log-domain second-order Butterworth low-pass
filter with a 50 MHz cutoff on IHP SG13G2, for an automotive lidar receiver
between the transimpedance stage and the ADC driver. Each state is a pair of
npn13G2 collector currents held near x+ x- = Iq^2, so a tone of four times
the quiescent current passes without either half cutting off. It runs from
3.0 to 3.6 V over -40 to 125 C and sleeps between lidar frames. A six-bit
capacitor bank trims the cutoff of each die to 50 MHz +- 3 % at test, and a
short-range mode (sr high) doubles it to 100 MHz.

```
en ──► gyro_enable ──► pd, pd_b ──► every block
                        │
       gyro_ptat ──► I0 (PTAT), Iq (flat), cascode gate lines
                        │
inp ─┐                  ▼
     ├─► gyro_vtoi ─► gyro_split ─► gyro_integ x2 + gyro_core ─► gyro_out ─► outp
inn ─┘   (V to I)     (u+ u- = Iq^2,  (chains, followers, cross     (x2+ - x2-)  outn
                       K nodes)        copies, cap_cmim bank)
                                                ▲
sr, trim0..trim5 ──────────────────────► gyro_trim (bank switches
                                          and their decode)
```

## Specification rows

The table gives every row of the specification and of the capacitor bank
with its worst figure over the corners, the temperature ends, the common
modes and the mismatch samples that the row asks for. Every figure
simulates the whole macro with gyro_core as extracted from its layout and
every other block as schematic. The model row compares the Verilog-A model
with the same run's transistors. The last column names the run:

- A: `signoff run signoff/gyrologfilter.toml` in a clean clone of the
  bank's circuit commit, with an empty HOME.
- B: `signoff run signoff/gyro_core.toml` on the same circuit, which ended
  SIGNOFF PASS (drc, lvs, pex, spec 6 of 6 and its fault).
- C: `signoff sim signoff/gyrologfilter.toml loops` at each corner, after
  the loops bench got its operating point hints; run A's loops bench had
  timed out at ff_hot before that change.
- D: `signoff sim signoff/gyro_core.toml ac --corner ss_cold,ff_hot
  --samples 10` on the same circuit, for the row cutoff_mismatch_corners,
  which was added to the drawn core's configuration after run B.

| Row | Limit | Worst | Where | Spread | Run |
|---|---|---|---|---|---|
| cutoff | at least 40, at most 60 MHz | 40.86 | ss_cold | 40.86 to 59.01 | A |
| thd | at most -35 dBc | -47.3 | ss_cold vcm_in=1.65 | -52.12 to -47.3 | A |
| function_tt | at most 10 % | 3.243 | tt |  | A |
| function | at most 5 % | 2.244 | ss_cold | 1.348 to 2.244 | A |
| vce_tone | at most 1.5 V | 1.193 | tt vcm_in=1.35 | 1.024 to 1.193 | A |
| vce_wake | at most 1.5 V | 1.474 | ss_cold vcm_in=1.35 | 1.256 to 1.474 | A |
| supply | at most 4 mA | 2.34 | tt |  | A |
| powerdown | at most 5 uA | 0.084 | ff_hot |  | A |
| wakeup | at most 500 ns | 102.6 | ss_cold vcm_in=1.35 | 84.06 to 102.6 | A |
| stability | at least 45 deg | 49.93 | ff_hot | 49.93 to 55.26 | C |
| startup | at least 5 uA | 6.965 | ss_cold tramp_us=0.01 | 6.965 to 14.8 | A |
| model | at most 5 % | 0.5324 | ss_cold | 0.2156 to 0.5324 | A |
| dynamic_range | at least 50 dB (stretch) | 52.4 | ff_hot | 52.4 to 53.74 | A |
| peaking_short | at most 1 dB | 0.001593 | tt sr=1 | 0.0003186 to 0.001593 | A |
| thd_short | at most -35 dBc | -47.15 | ss_cold sr=1 vcm_in=1.5 | -51.41 to -47.15 | A |
| vce_short | at most 1.5 V | 1.127 | tt sr=1 vcm_in=1.5 | 1.085 to 1.127 | A |
| mode_change | at most 500 ns | 99.08 | ss_cold | 84.27 to 99.08 | A |
| mode_change_vce | at most 1.5 V | 1.513 | ss_cold | 1.257 to 1.513 | A |
| dynamic_range_short | at least 47 dB (stretch) | 49.43 | ff_hot sr=1 | 49.43 to 50.69 | A |
| trimmed | at least 48.5, at most 51.5 MHz | 49.15 | ss_cold | 49.15 to 50.24 | A |
| trimmed_short | at least 97, at most 103 MHz | 99.22 | ss_cold | 99.22 to 99.59 | A |
| trimmed_mismatch | at least 48.5, at most 51.5 MHz | 49.45 | ss_cold sample 2 | 49.45 to 50.14 | A |
| trimmed_short_mismatch | at least 97, at most 103 MHz | 98.1 | ss_cold sample 2 | 98.1 to 100.4 | A |
| trim_steps | at most 2.5 % | 2.47 | tt |  | A |
| trim_steps_fall | at least 0 % | 1.857 | tt |  | A |
| cutoff | at least 40, at most 60 MHz | 40.86 | ss_cold | 40.86 to 59.01 | B |
| cutoff_crossings | at least 40, at most 60 MHz | 40.73 | ss_cold temp=125 | 40.73 to 59.2 | B |
| cutoff_mismatch | at least 40, at most 60 MHz | 40.26 | tt sample 24 | 40.26 to 56.34 | B |
| peaking | at most 1 dB | 0.0006548 | tt | 0.0001682 to 0.0006548 | B |
| peaking_crossings | at most 1 dB | 0.00139 | tt temp=125 | 0.0001682 to 0.00139 | B |
| cutoff_mismatch_corners | at least 40, at most 60 MHz | 64.97 | ff_hot sample 3 | 37.08 to 64.97 | D |

The cutoff_mismatch figure is from the typical corner only. The
untrimmed cutoff under mismatch fails at ss_cold and ff_hot, where ten
fixed-seed samples of the ac bench give 37.08 to 45.08 MHz (4 of 10 below
40 MHz) and 53.64 to 64.97 MHz (5 of 10 above 60 MHz), from the row
cutoff_mismatch_corners (datasheet section 5). The vce_wake figure is for a
wake in long range. A wake in short range puts 1.513 V on the chain
junctions of integrator 1 at ss_cold and fails the limit (mode_change_vce).
Both stand in signoff/pending with their reasons. mode_change_vce is a row
of the filter's sign-off run, which therefore ends SIGNOFF OPEN.

The datasheet, doc/datasheet.rst, gives the blocks, pins, operating
conditions, characteristics by corner and crossing, the capacitor bank and
its trim, the application notes and the open items, each figure with the
run that made it. signoff/pending lists every open row and part.

## Commands

A fresh machine needs the IHP SG13G2 kit under $PDK_ROOT, ngspice 45 and the
project's sign-off tool `signoff` on the PATH. The sign-off tool runs the
benches and judges them. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is on the pending list,
signoff/pending.

The first command installs the Python packages, draws and extracts
gyro_core, simulates the whole filter at the typical corner (the ac, pulse
and tone benches side by side, in both modes where a row asks for it) and
writes the response plots doc/plots/response.png and doc/plots/pulse.png.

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

The capacitor bank has two more targets outside CI. `make trim-samples`
runs the trim search in both modes on ten mismatch samples at every corner,
`make trim-codes` measures every code in both modes at tt and rewrites
doc/trim_codes.txt, `make trim-codes-corners` measures 17 codes at ss_cold,
and `make bank-plots` redraws the bank's curves in doc/plots/ from those
runs and the sign-off run.
