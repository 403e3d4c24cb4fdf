<!-- ------------------------------------------------------------------------
     README.md    gyrologfilter datasheet, results and commands
     ------------------------------------------------------------------------ -->

# gyrologfilter

gyrologfilter is a class-AB log-domain second-order Butterworth low-pass
filter with a 50 MHz cutoff on IHP SG13G2. It sits in an automotive lidar
receiver between the transimpedance stage and the ADC driver, runs from 3.0
to 3.6 V over -40 to 125 C, and sleeps between lidar frames. Each state is a
pair of npn13G2 collector currents held near x+ x- = Iq^2 by cross copies, so
a tone of four times the quiescent current passes without either half
cutting off. The integrators drive their capacitors through followers whose
currents are I0 a/x, and only npn13G2 devices carry signal inside the loops.

## 1. Block diagram

The macro is built from the leaf blocks below, each one hand-written SPICE
subcircuit in cells/. The top level gyrologfilter only connects them.

```
 en ──► gyro_enable ──► pd, pd_b ──► every block
                         │
        gyro_ptat ──► I0 (PTAT), Iq (flat), cascode gate lines
                         │
 inp ─┐                  ▼
      ├─► gyro_vtoi ─► gyro_split ─► gyro_integ x2 + gyro_core ─► gyro_out ─► outp
 inn ─┘   (V to I)     (u+ u- = Iq^2,  (chains, followers, cross     (x2+ - x2-)  outn
                        K nodes)        copies, cap_cmim)
```

The following table gives the blocks and their state.

| Block | Function | State |
|---|---|---|
| gyro_enable | hv inverter chain, pd and pd_b from en | schematic |
| gyro_ptat | PTAT I0 and flat Iq on rppd, start-up, cascode gate lines | schematic, startup and loops benches |
| gyro_vtoi | degenerated npn pair, 2.5 kohm differential, cascodes on the sensed common mode | schematic, split bench |
| gyro_split | geometric-mean splitter and the K-node chains of u+ and u- | schematic, split bench |
| gyro_integ | one chain pair (Qd, Qk and their cascodes), half of the core's follower cascodes and its capacitor switches, used for x1 and x2 | schematic, integ bench |
| gyro_core | capacitors, copies, followers, cross copies and damping sinks of both integrators, npn13G2 and cap_cmim only | drawn by layout/gyro_core.py, DRC and LVS clean, extracted in every bench of the filter |
| gyro_out | 16-unit copies of x2+ and x2- into the load through npn cascodes | schematic, out bench |

## 2. Interface

The top level is `.subckt gyrologfilter vdd vss en inp inn outp outn`. Every
testbench drives and loads it as the table states.

| Pin | Condition |
|---|---|
| inp, inn | 50 ohm per side from the transimpedance stage, common mode vcm_in 1.5 V (1.35 and 1.65 V in the tone and wake rows) |
| full scale | 0.4 V peak differential, 160 uA peak differential current (4 Iq) |
| outp, outn | 200 ohm per side to 1.2 V with 0.5 pF per side, v(outp) - v(outn) = 200 ohm (x2+ - x2-) |
| en | high enables, 1 ns edge through 100 ohm |
| vdd | 3.0 to 3.6 V through 1 ohm |

## 3. Results

### 3.1 Rows of the specification

Every figure in this section comes from one `signoff run
signoff/gyrologfilter.toml`, the one that `.ci/run` made on a clean clone of
the last circuit commit (14 minutes for both configurations on 8 cores). It
simulates the whole filter with gyro_core as extracted from its layout
(capacitance only) and every other block as schematic, at the three corners
of the specification (tt 3.3 V 27 C, ss_cold 3.0 V -40 C, ff_hot 3.6 V
125 C), at -40 and 125 C of each corner for the crossing rows, and at
vcm_in of 1.35 and 1.65 V where the row asks for it. Benches of the whole
filter run with npn13G2 self-heating off, for the reason given in the
failure note on the HBT thermal nodes. The model row has no model yet.

The following table gives each row of the specification with its worst
value and the spread over the runs.

| Row | Limit | Worst | Where | Spread | State |
|---|---|---|---|---|---|
| cutoff (MHz) | 40 to 60 | 40.39 | ss_cold | 40.39 to 59.39 (tt 48.75) | met |
| cutoff_crossings, -40 and 125 C of every corner (MHz) | 40 to 60 | 40.32 | ss_cold at 125 C | 40.32 to 59.54 | met |
| peaking_crossings (dB) | at most 1 | 0.0013 | ff_hot at 125 C | 0.0002 to 0.0013 | met |
| cutoff_mismatch, 30 samples at tt (MHz) | 40 to 60 | 41.38 | sample 24 | 41.38 to 53.11 | met |
| peaking (dB) | at most 1 | 0.0013 | ff_hot | 0.0002 to 0.0013 | met |
| thd, 5 MHz full scale (dBc) | at most -35 | -47.30 | ss_cold, 1.65 V | -52.14 to -47.30 | met |
| function_tt, pulse against ideal Butterworth (%) | at most 10 | 3.52 | tt | | met |
| function, pulse against own AC response (%) | at most 5 | 2.22 | ss_cold | 1.38 to 2.22 | met |
| vce_tone (V) | at most 1.5 | 1.19 | tt, 1.35 V | 1.02 to 1.19 | met |
| vce_wake (V) | at most 1.5 | 1.47 | ss_cold, 1.65 V | 1.26 to 1.47 | met |
| supply at tt (mA) | at most 4 | 2.34 | tt | | met |
| powerdown at ff_hot (uA) | at most 5 | 0.047 | ff_hot | | met |
| wakeup (ns) | at most 500 | 104 | ss_cold, 1.35 V | 84 to 104 | met |
| stability, phase margin (deg) | at least 45 | 49.9 | ff_hot, splitter loop | 49.9 to 55.3 | met |
| startup, reference current (uA) | at least 5 | 6.96 | ss_cold | 6.96 to 14.80 | met |
| model, cutoff against transistors (%) | at most 5 | | | no model | pending |
| dynamic_range, stretch, .noise estimate (dB) | at least 50 | 52.39 | ff_hot | 52.39 to 53.77 | met |

The drawn core's own configuration, `signoff run signoff/gyro_core.toml`,
gives SIGNOFF PASS in the same CI run: zero DRC errors in the kit's KLayout
deck, an LVS match of 256 npn13G2 and 16 cap_cmim in netgen, 91940 um2 of
area, the cutoff row met on the extracted core (48.75 MHz at tt, 40.39 MHz
at ss_cold, 59.39 MHz at ff_hot), and its planted fault (one C1+ capacitor
unit left off its node) caught by LVS.

Q from a second-order fit of the ac bench is 0.709 (tt), 0.707 (ss_cold)
and 0.710 (ff_hot). The capacitors are trimmed on the extracted core so
that the lowest and highest cutoff over the corners and both ends of the
temperature range (40.32 and 59.54 MHz) sit at equal margins to the
window. Fast over slow at one temperature is 1.474 at -40 C and 1.473 at
125 C. The ac bench prints fc/(I0/(2 pi C VT)) as fc_norm (0.937, 0.929 and
0.919 at tt for -40, 27 and 125 C) and integrator 2's excess phase at
50 MHz, 1.29 degrees at tt, 1.59 at ss_cold and 1.07 at ff_hot. The loops
bench makes eight loop measurements, among them the reference's PTAT, VBE, helper and
kick loops. Its smallest margin is the splitter's loop.

The tone bench runs each full-scale tone on the corner's models and, beside
it, one fixed mismatch sample (seed 7) whose THD it prints as
thd_mismatch_dbc, a figure with no row. The sample starts from a supply
ramp, and from an operating point where the ramp fails, which it did at
ss_cold. It gave -38.1 dBc at tt, -38.7 and -38.6 dBc at ss_cold and -37.5
dBc at ff_hot. Ten mismatch samples of the same tone at tt (`make samples`,
on the schematic before the core was drawn, with the splitter's u-path
groups at 32 units) gave -42.3, -40.4, -40.2, -37.6, -35.2, -34.6, -32.4,
-31.4, -29.7 and -25.0 dBc, five of them above -35 dBc, against the aim of
two. The excess is the second harmonic of splits between + and - groups of
npn13G2 units under the kit's 10 % area sigma per instance, two thirds of it
inside the core (`make sensitivity`). No row of the specification holds THD
under mismatch, and the item stands in signoff/pending (thd_mismatch).

The chain junctions Qd reach 1.47 V during wake at ss_cold, under the
specification's 1.5 V and above the 1.40 V aim of the design review. A
clamp that held them at 1.33 V stopped the operating point of two benches
at ss_cold and was removed (pending chain_wake_vce).

### 3.2 Crossings

Each block's shortest bench was run once outside CI at the crossings of
the specification's ranges (`make crossings`, benches/crossings.toml), on
the circuit of the sign-off run above. The ac bench simulates the whole
filter with the extracted core, the block benches use the schematic.

The following table gives the main figure of each bench at the four
crossings.

| Bench, figure | ss, 3.6 V, -40 C | ff, 3.0 V, 125 C | ss, low passives, 27 C | ff, high passives, 27 C |
|---|---|---|---|---|
| ac, cutoff (MHz) | 40.47 | 59.29 | 59.07 | 40.82 |
| ac, Q | 0.706 | 0.710 | 0.711 | 0.705 |
| startup, reference current (uA) | 6.98 | 14.76 | 11.01 | 9.12 |
| startup, I0 R/T against tt | 0.981 | 1.024 | 0.995 | 1.004 |
| startup, largest VCE (V) | 0.88 | 0.71 | 0.82 | 0.82 |
| split, THD of V-to-I and splitter (dBc) | no operating point | -57.0 | -54.1 | -59.9 |
| out, transresistance (ohm) | 199.7 | 198.9 | 199.3 | 199.6 |
| out, largest VCE (V) | 0.78 | 0.74 | 0.70 | 0.68 |
| integ, cutoff of the schematic core (MHz) | 44.80 | 67.46 | 66.94 | 45.29 |
| integ, THD (dBc) | -47.3 | -52.1 | -46.1 | -52.3 |
| sleep, supply current (uA) | 0.00002 | 0.037 | 0.0009 | 0.0039 |

The integ bench reads the schematic core, whose capacitors are trimmed for
the extracted layout's wiring, so its cutoff is about 8 % above the
filter's. Its integrator 1 excess phase read 12.8 degrees with slow
transistors and low passives, against 2.7 to 5.4 degrees elsewhere, which
was not traced. The block benches first found no operating point at three
of these crossings with self-heating on, and now run with it off like the
whole-filter benches. The split bench at slow process, -40 C and 3.6 V
found no operating point (its transient operating point stopped with
'timestep too small' after about 30 minutes), which stands in signoff/pending (crossings).

The response and pulse plots in doc/plots/ come from `make sim` at tt with
the extracted core, and doc/plots/gyro_core_layout.png from the GDS.
signoff/pending lists every open row and part with its figure and reason.

## 4. Commands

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
ranges, `make blocks` runs the block benches at the typical corner, `make samples`
the full-scale tone on ten mismatch samples, `make sensitivity` the second
harmonic per unit step of each + path, `make probes`
rewrites the VCE probe lists after a change to the cells, and `make tables`
rewrites the device tables in tables/ from ngspice sweeps.
