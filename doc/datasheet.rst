.. ---------------------------------------------------------------------------
.. datasheet.rst    gyrologfilter macro datasheet
.. ---------------------------------------------------------------------------

gyrologfilter, 50 MHz class-AB log-domain low-pass filter
=========================================================

1. Description
--------------

gyrologfilter is a second-order Butterworth low-pass filter with a 50 MHz
cutoff for an automotive lidar receiver on IHP SG13G2. It sits between the
transimpedance stage and the ADC driver, takes a differential voltage, and
drives the ADC driver's input with a differential current. It runs from one
3.0 to 3.6 V supply over -40 to 125 C and sleeps between lidar frames.

The filter works in the current domain on the dynamic translinear
principle. Each state is a pair of npn13G2 collector currents x+ and x-,
held near x+ x- = Iq^2 by cross copies, so a tone of four times the
quiescent current Iq passes without either half cutting off. The
integrators drive their cap_cmim capacitors through followers whose
currents are I0 a/x, and only npn13G2 devices carry signal inside the
loops. The integrator current I0 is PTAT, so the cutoff I0/(2 pi C VT) holds
over temperature, while Iq and every class-A bias come from a
temperature-flat current on the same rppd resistor.

Each capacitor node is a bank of equal cap_cmim units in two slices with
six binary trim bits each. A production trim at 27 C and 3.3 V brings the
cutoff of every die to 50 MHz +- 3 %, and the short-range mode (sr high)
opens slice B for a second cutoff at 100 MHz, which halves the rise time
of the pulse response for strong, close returns. Section 9 describes the
bank and its trim.

1.1 Block diagram
~~~~~~~~~~~~~~~~~

::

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

The macro is built from the leaf blocks below, each a hand-written SPICE
subcircuit in cells/. The top level only connects them.

===========  ==========================================================  ========================================
Block        Function                                                    View simulated
===========  ==========================================================  ========================================
gyro_enable  hv inverter chain, pd and pd_b from en                      schematic
gyro_ptat    PTAT I0 and flat Iq on rppd, start-up, cascode gate lines   schematic
gyro_vtoi    degenerated npn pair, 2.5 kohm differential                 schematic
gyro_split   geometric-mean splitter, K-node chains of u+ and u-         schematic
gyro_integ   chain pair, follower cascodes and capacitor switches, x2    schematic
gyro_core    capacitors, copies, followers, cross copies, damping sinks  extracted from layout (capacitance only)
gyro_out     16-unit copies of x2+ and x2- into the load                 schematic
gyro_trim    hv NMOS bank switches and their static CMOS decode          schematic
===========  ==========================================================  ========================================

1.2 Core layout
~~~~~~~~~~~~~~~

gyro_core holds the 256 npn13G2 units and 692 cap_cmim units of both
integrators on 170990 um2. It is drawn by layout/gyro_core.py, which reads
the capacitor units and their nets from the schematic. The halves of each
coefficient are interleaved in common-centroid quads. The capacitor units
sit in one array inside a ring of dummies on vss, with the rows of C1
above those of C2, so each state is centred on its own rows. Within a
state the - node is the mirror image of the + node, every group of even
count is centred, and each half row holds units of one node only. The
groups fill each quadrant column by column from the channel outward,
smallest first, so the units of one group form a single piece whose
Metal5 bottom plates are joined plate to plate. Each piece reaches its
Metal3 bus in the channel down the middle of the array through one stub
or one Metal4 track in a row gap between units. The
TopMetal2 straps of each quadrant carry its own node only, so the + and -
straps of a state face each other only at the ends of the half rows. The
sign-off run of the drawn core (section 4.1) found zero DRC errors in the
kit's KLayout deck and an LVS match in netgen.

.. figure:: plots/gyro_core_layout.png

   gyro_core, drawn from build/gds/gyro_core.gds (``make layout-plot``).

2. Pins
-------

The top level is ``.subckt gyrologfilter vdd vss en sr trim0 trim1 trim2
trim3 trim4 trim5 inp inn outp outn``, with the pins in the order of the
table.

======  =========  ==============================================================
Pin     Direction  Function
======  =========  ==============================================================
vdd     supply     3.0 to 3.6 V
vss     supply     ground and substrate
en      input      enable, CMOS level referred to vdd, high enables
sr      input      short-range mode, CMOS level referred to vdd, high for 100 MHz
trim0   input      trim pin, least significant, CMOS level referred to vdd
trim1   input      trim pin
trim2   input      trim pin
trim3   input      trim pin
trim4   input      trim pin
trim5   input      trim pin, most significant
inp     input      positive input, common mode 1.5 V
inn     input      negative input
outp    output     positive output current, into the ADC driver input
outn    output     negative output current
======  =========  ==============================================================

The decode inverts trim0, trim2, trim3 and trim4, so the code that the
bank sees is the pin value XOR 29 (binary 011101). Pins tied to vss give
code 29, the default on which every row of the specification is judged.

3. Operating conditions
-----------------------

Every testbench drives and loads the macro as the table states
(benches/harness.inc), and every figure in this datasheet holds under
these conditions.

=================  ========================================================
Parameter          Condition
=================  ========================================================
Supply             3.0 to 3.6 V, from a source of 1 ohm
Temperature        -40 to 125 C
Input source       50 ohm per side from the transimpedance stage
Input common mode  1.5 V +- 0.15 V (vcm_in)
Full scale         0.4 V peak differential, 160 uA peak differential (4 Iq)
Load               200 ohm per side to 1.2 V with 0.5 pF per side
Output             v(outp) - v(outn) = 200 ohm (x2+ - x2-)
Enable             1 ns edge through 100 ohm
sr, trim0 to 5     static CMOS levels through 100 ohm, tied to vss unless set
=================  ========================================================

The corners of the specification are given below. Slow is cold at the low
supply with resistors and MIM capacitors high, and fast is hot at the high
supply with both low.

=======  =======  ======  =====  =================  =======
Corner   Process  Supply  Temp   rppd and cap_cmim  HBT
=======  =======  ======  =====  =================  =======
tt       tt       3.3 V   27 C   typical            typical
ss_cold  ss       3.0 V   -40 C  wcs (high)         wcs
ff_hot   ff       3.6 V   125 C  bcs (low)          bcs
=======  =======  ======  =====  =================  =======

4. Electrical characteristics
-----------------------------

Every figure below simulates the whole macro in ngspice with gyro_core as
extracted from its layout (capacitance only) and every other block as
schematic, with npn13G2 self-heating off (section 6.1). The block benches
of section 4.3 are the exception, being schematic throughout. None comes
from the Verilog-A model.

Sections 4.1 and 9 come from runs of the macro with the capacitor bank at
its default code. The figures and curves of sections 4.2 to 4.7 and 8
were made before the bank was drawn, on the core's former capacitors, and
have not been run again; the bank moved the tt cutoff from 48.75 to
48.94 MHz and the untrimmed extremes to 40.73 and 59.20 MHz.

4.1 Specification rows
~~~~~~~~~~~~~~~~~~~~~~

The table gives each row of the specification and of the capacitor bank
with its worst value and its spread over the corners, both ends of the
temperature range for the crossing rows, vcm_in of 1.35 and 1.65 V, the
short-range mode and the mismatch samples where a row asks for them. Run A
is ``signoff run signoff/gyrologfilter.toml`` in a clean clone of the
bank's circuit commit, run B ``signoff run signoff/gyro_core.toml`` on the
same circuit (SIGNOFF PASS), and run C ``signoff sim
signoff/gyrologfilter.toml loops`` at each corner after the loops bench got
its operating point hints, because run A's loops bench had timed out at
ff_hot. Run D is ``signoff sim signoff/gyro_core.toml ac --corner
ss_cold,ff_hot --samples 10`` on the same circuit, for the row
cutoff_mismatch_corners, which was added after run B. Two requirements of
the specification fail. The untrimmed cutoff under mismatch fails at
ss_cold and ff_hot, where ten fixed-seed samples give 37.08 to 45.08 MHz (4 of 10 below 40 MHz) and 53.64 to 64.97 MHz (5
of 10 above 60 MHz, section 5), and the cutoff_mismatch figure below is
from the typical corner only. The vce_wake figure is for a wake in long
range. A wake in short range puts 1.513 V on the chain junctions of
integrator 1 at ss_cold and fails the VCE row (mode_change_vce, section
9.5). Every other row is met.

=======================  ===============================  =========  =======================  ======================  ===
Row                      Limit                            Worst      Where                    Spread                  Run
=======================  ===============================  =========  =======================  ======================  ===
cutoff                   at least 40, at most 60 MHz      40.86      ss_cold                  40.86 to 59.01          A
thd                      at most -35 dBc                  -47.3      ss_cold vcm_in=1.65      -52.12 to -47.3         A
function_tt              at most 10 %                     3.243      tt                                               A
function                 at most 5 %                      2.244      ss_cold                  1.348 to 2.244          A
vce_tone                 at most 1.5 V                    1.193      tt vcm_in=1.35           1.024 to 1.193          A
vce_wake                 at most 1.5 V                    1.474      ss_cold vcm_in=1.35      1.256 to 1.474          A
supply                   at most 4 mA                     2.34       tt                                               A
powerdown                at most 5 uA                     0.084      ff_hot                                           A
wakeup                   at most 500 ns                   102.6      ss_cold vcm_in=1.35      84.06 to 102.6          A
stability                at least 45 deg                  49.93      ff_hot                   49.93 to 55.26          C
startup                  at least 5 uA                    6.965      ss_cold tramp_us=0.01    6.965 to 14.8           A
model                    at most 5 %                      0.5324     ss_cold                  0.2156 to 0.5324        A
dynamic_range            at least 50 dB (stretch)         52.4       ff_hot                   52.4 to 53.74           A
peaking_short            at most 1 dB                     0.001593   tt sr=1                  0.0003186 to 0.001593   A
thd_short                at most -35 dBc                  -47.15     ss_cold sr=1 vcm_in=1.5  -51.41 to -47.15        A
vce_short                at most 1.5 V                    1.127      tt sr=1 vcm_in=1.5       1.085 to 1.127          A
mode_change              at most 500 ns                   99.08      ss_cold                  84.27 to 99.08          A
mode_change_vce          at most 1.5 V                    1.513      ss_cold                  1.257 to 1.513          A
dynamic_range_short      at least 47 dB (stretch)         49.43      ff_hot sr=1              49.43 to 50.69          A
trimmed                  at least 48.5, at most 51.5 MHz  49.15      ss_cold                  49.15 to 50.24          A
trimmed_short            at least 97, at most 103 MHz     99.22      ss_cold                  99.22 to 99.59          A
trimmed_mismatch         at least 48.5, at most 51.5 MHz  49.45      ss_cold sample 2         49.45 to 50.14          A
trimmed_short_mismatch   at least 97, at most 103 MHz     98.1       ss_cold sample 2         98.1 to 100.4           A
trim_steps               at most 2.5 %                    2.47       tt                                               A
trim_steps_fall          at least 0 %                     1.857      tt                                               A
cutoff                   at least 40, at most 60 MHz      40.86      ss_cold                  40.86 to 59.01          B
cutoff_crossings         at least 40, at most 60 MHz      40.73      ss_cold temp=125         40.73 to 59.2           B
cutoff_mismatch          at least 40, at most 60 MHz      40.26      tt sample 24             40.26 to 56.34          B
peaking                  at most 1 dB                     0.0006548  tt                       0.0001682 to 0.0006548  B
peaking_crossings        at most 1 dB                     0.00139    tt temp=125              0.0001682 to 0.00139    B
cutoff_mismatch_corners  at least 40, at most 60 MHz      64.97      ff_hot sample 3          37.08 to 64.97          D
=======================  ===============================  =========  =======================  ======================  ===

The smallest phase margin is the splitter's loop, among the eight loops
that the loops bench breaks. The dynamic ranges are estimates from the idle
.noise of the transistors against the full-scale tone (section 4.6), to
100 MHz in long range and to 200 MHz in short range.

4.2 Small-signal response
~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives the ac bench at the corners, at the other end of the
temperature range of ss_cold and ff_hot, where the rppd temperature
coefficient puts the cutoff extremes, and at the four crossings of the
ranges. Each figure comes from one run of ``make datasheet-plots``
(``signoff sim benches/datasheet.toml ac``). The DC gain is the
differential output voltage over the differential input voltage, against
a nominal 200 ohm / 2.5 kohm = 0.080. fc_norm is the cutoff over
I0/(2 pi C kT/q), and the excess phase is integrator 2's at 50 MHz.

================  =====  ===  ====  ======  =====  ======  =====  =======  ======
Corner            Proc.  vdd  Temp  Cutoff  Q      Peak    DC     fc_norm  Excess
                              (C)   (MHz)          (dB)    gain            (deg)
================  =====  ===  ====  ======  =====  ======  =====  =======  ======
tt                tt     3.3  27    48.75   0.709  0.0006  0.078  0.929    1.29
ss_cold           ss     3.0  -40   40.39   0.707  0.0002  0.073  0.943    1.59
ff_hot            ff     3.6  125   59.39   0.710  0.0013  0.084  0.911    1.07
ss_cold, 125 C    ss     3.0  125   40.32   0.709  0.0012  0.066  0.927    1.89
ff_hot, -40 C     ff     3.6  -40   59.54   0.709  0.0006  0.090  0.932    0.93
ss_cold_high      ss     3.6  -40   40.50   0.707  0.0002  0.073  0.943    1.58
ff_hot_low        ff     3.0  125   59.26   0.711  0.0014  0.083  0.912    1.08
ss_passives_low   ss     3.0  27    58.99   0.711  0.0021  0.085  0.918    1.30
ff_passives_high  ff     3.6  27    41.00   0.707  0.0000  0.072  0.940    1.26
================  =====  ===  ====  ======  =====  ======  =====  =======  ======

The crossings ss_passives_low and ff_passives_high put slow transistors
against low passives and fast transistors against high ones. The cutoff
follows 1/(R C) of the kit's rppd and cap_cmim, which move +-10 % each, and
hardly the transistors. The capacitors are trimmed so that the lowest and
highest cutoffs (40.32 and 59.54 MHz) sit at equal margins to the window.

.. figure:: plots/response_corners.png

   Response over DC gain at the corners and temperature ends (left) and at
   the crossings (right), ``make datasheet-plots``, extracted core. The band
   marks 40 to 60 MHz.

4.3 Blocks at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each block's shortest bench was run once outside CI at the four crossings
(``make crossings``, recorded with the sign-off run of section 4.1). These
benches simulate the blocks as schematic. The table gives the main figure
of each.

=======================================  ============  ==========  ==============  ==============
Bench, figure                            ss, 3.6 V,    ff, 3.0 V,  ss, low         ff, high
                                         -40 C         125 C       passives, 27 C  passives, 27 C
=======================================  ============  ==========  ==============  ==============
startup, reference current (uA)          6.98          14.76       11.01           9.12
startup, I0 R/T against tt               0.981         1.024       0.995           1.004
startup, largest VCE (V)                 0.88          0.71        0.82            0.82
split, THD of V-to-I and splitter (dBc)  no op. point  -57.0       -54.1           -59.9
out, transresistance (ohm)               199.7         198.9       199.3           199.6
out, largest VCE (V)                     0.78          0.74        0.70            0.68
integ, cutoff of schematic core (MHz)    44.80         67.46       66.94           45.29
integ, THD (dBc)                         -47.3         -52.1       -46.1           -52.3
sleep, supply current (uA)               0.00002       0.037       0.0009          0.0039
=======================================  ============  ==========  ==============  ==============

The integ bench reads the schematic core, whose capacitors are trimmed for
the extracted layout's wiring, so its cutoff is about 8 % above the
filter's. The split bench at slow process, -40 C and 3.6 V found no
operating point (section 7).

4.4 Distortion
~~~~~~~~~~~~~~

The table gives THD against the amplitude of a 5 MHz tone at tt, from one
run of ``make datasheet-plots`` (``signoff sim benches/datasheet.toml tone
--at tone_level=...``) on the corner's nominal models. The tone at 1.5
times full scale checks the input knee of the Verilog-A model.

=========  ==========  ======  ===========  ===========  ==========
Tone peak  Input peak  THD     Output peak  Largest VCE  Largest x1
(of f.s.)  (V)         (dBc)   over Iq      (V)          product
=========  ==========  ======  ===========  ===========  ==========
0.1        0.04        -76.92  0.39         0.87         1.04
0.25       0.10        -64.68  0.98         0.91         1.23
0.5        0.20        -55.75  1.94         0.98         1.81
1          0.40        -49.03  3.85         1.13         3.55
1.5        0.60        -31.94  5.54         2.52         5.52
=========  ==========  ======  ===========  ===========  ==========

The output peak is read from the load current over the rest current of one
half of x2, and the x1 product is its largest value over its rest value.
Above full scale the V-to-I runs out of class-A current. At 1.5 times full
scale the cascode of its falling side turns off, the output clips, and the
input pair's collectors rise to 2.52 V VCE, above the specification's
1.5 V, which the specification holds at full scale only. Inputs above full
scale are therefore outside the safe range (section 7, overdrive_vce).

.. figure:: plots/thd_amplitude.png

   THD against tone amplitude at tt, 5 MHz, ``make datasheet-plots``,
   extracted core.

Under mismatch the second harmonic of splits between the + and - groups of
npn13G2 units dominates. The tone bench runs the nominal tone only, and
``make samples`` runs it on ten mismatch samples at tt outside CI. Seed 7,
which is sample 7 there, gave -38.1 dBc at tt, -38.7 and -38.6 dBc at
ss_cold and -37.5 dBc at ff_hot in the last sign-off run that held it
beside the nominal tone. Ten samples at tt (``make samples``, schematic core, before the core was drawn) gave
-42.3 to -25.0 dBc, five of them above -35 dBc. No row of the specification
holds THD under mismatch (section 7, thd_mismatch).

4.5 Wake-up
~~~~~~~~~~~

The wake bench sleeps the macro, raises en with a 1 ns edge at 100 ns and
again at 1700 ns after a second sleep, with a half-scale DC input. The table
gives the time to settle within 1 % of full scale of the enabled output,
from one run of ``make datasheet-plots`` (``signoff sim
benches/datasheet.toml wake``, vcm_in 1.5 V). The wakeup row of section 4.1
holds the same bench at vcm_in of 1.35 and 1.65 V.

=======  ==========  ===========  ===========  ===========
Corner   First wake  Second wake  Final value  Largest VCE
         (ns)        (ns)         (mV)         (V)
=======  ==========  ===========  ===========  ===========
tt       91.8        87.2         15.50        1.30
ss_cold  104.1       101.0        14.38        1.47
ff_hot   84.2        80.2         16.64        1.26
=======  ==========  ===========  ===========  ===========

The output stays near zero for 70 to 86 ns after en rises, while the
reference and the bias lines start, then overshoots its final value by 14 %
(ff_hot) to 27 % (ss_cold) before it settles. The largest VCE during a
wake in long range is on the chain junctions Qd at ss_cold, under the
specification's 1.5 V (section 7, chain_wake_vce). A wake in short range
puts 1.513 V on the same junctions of integrator 1 at ss_cold and fails
that limit (section 9.5).

.. figure:: plots/wake.png

   Differential output through two wake-ups (left) and the first one
   (right) at the corners, ``make datasheet-plots``, extracted core.

4.6 Noise
~~~~~~~~~

ngspice .noise gives the differential output noise at a DC operating point.
The table comes from ``make noise-snr`` (``signoff sim
benches/datasheet.toml noise_level`` at DC inputs of 0, 0.5 and 1 of full
scale), integrated from 10 kHz to 100 MHz, and is kept in
doc/results/noise_snr.txt. The idle dynamic range is the full-scale tone
over the noise at zero input.

=======  =========  =======  ========  ===============
Corner   DC input   Gain at  Noise     Density at
         (of f.s.)  5 MHz    (uV rms)  1 MHz (nV/rtHz)
=======  =========  =======  ========  ===============
tt       0          0.0781   48.61     6.05
tt       0.5        0.0767   57.57     7.27
tt       1          0.0752   73.02     9.34
ss_cold  0          0.0725   42.01     5.55
ss_cold  0.5        0.0709   51.41     6.94
ss_cold  1          0.0693   66.88     9.19
ff_hot   0          0.0836   56.81     6.66
ff_hot   0.5        0.0826   65.19     7.72
ff_hot   1          0.0814   80.29     9.59
=======  =========  =======  ========  ===============

The idle dynamic range, from the same runs, is 53.14 dB at tt, 53.77 dB at
ss_cold and 52.39 dB at ff_hot, the figures of the dynamic_range row in
section 4.1.

In class AB the shot noise on the capacitor nodes grows with the halves of
each state, so the noise during a tone is larger than at idle. The SNR of a
5 MHz tone is therefore estimated quasi-statically. The noise power at the
three DC levels is taken as linear in the magnitude of the input between
them, averaged over one period of the tone, and set against the tone's rms
output. This is an estimate, because ngspice has no periodic noise analysis.
The table gives it for tones of half and full scale.

=======  ============  ===============  ===============
Corner   Idle dynamic  SNR, half-scale  SNR, full-scale
         range (dB)    tone (dB)        tone (dB)
=======  ============  ===============  ===============
tt       53.14         46.13            50.82
ss_cold  53.77         46.56            51.06
ff_hot   52.39         45.57            50.45
=======  ============  ===============  ===============

At full scale the quasi-static SNR is 1.9 to 2.7 dB below the idle dynamic
range and stays above 50 dB at every corner.

.. figure:: plots/noise.png

   Output noise density at idle for each corner and at DC inputs of 0.5 and
   1 of full scale at tt (left), and the quasi-static SNR of a 5 MHz tone
   against its amplitude (right), ``make noise-snr``, extracted core.

4.7 Transient response
~~~~~~~~~~~~~~~~~~~~~~

A 4 ns full-scale Gaussian pulse, the lidar return, is held against an
ideal 50 MHz Butterworth of the same DC gain and against the run's own ac
response, with the best-fit latency removed. The function rows of section
4.1 give the peak errors.

.. figure:: plots/pulse.png

   Pulse response at tt against the ideal Butterworth, ``make sim``,
   extracted core.

5. Cutoff under mismatch
------------------------

The specification's untrimmed cutoff row holds under mismatch at every
corner. It is met at tt and fails at ss_cold and ff_hot. The kit's rppd and
cap_cmim move the cutoff 1.494:1 between those corners against the window's
1.5:1, and the macro's own nominal cutoffs leave 2.1 % of room below
ss_cold and 1.7 % above ff_hot, against a cutoff sigma of 7.5 % at both
corners. The table gives the cutoff over the fixed-seed samples of the ac
bench with the extracted core, rows cutoff_mismatch and
cutoff_mismatch_corners of the drawn core's configuration.

=======  =======  ======  ==============  =============  ==========================================================================
Corner   Samples  Solved  Cutoff (MHz)    Outside 40 to  Run
                                          60 MHz
=======  =======  ======  ==============  =============  ==========================================================================
tt       30       30      40.26 to 56.34  0              ``signoff run signoff/gyro_core.toml``, row cutoff_mismatch
ss_cold  10       10      37.08 to 45.08  4 below 40     ``signoff sim signoff/gyro_core.toml ac --corner ss_cold,ff_hot --samples 10``
ff_hot   10       10      53.64 to 64.97  5 above 60     the same run
=======  =======  ======  ==============  =============  ==========================================================================

Q under mismatch is most of the spread. At ss_cold Q spans 0.661 to 0.781
(sigma 6.3 %) while f0 has a sigma of 2.6 %, which follows I0.
doc/samples_corners.txt lists each sample, and the failure note on the
cutoff under mismatch at the corners gives the split of the spread by block
and the attempts to narrow it.

The production trim of section 9 brings each die to 50 MHz +- 3 % at test,
but it does not meet the untrimmed row.

6. Application notes
--------------------

6.1 Simulating the macro
~~~~~~~~~~~~~~~~~~~~~~~~

Include cells/gyrologfilter.spice after the leaf cells of cells/, and take
gyro_core from build/pex/gyro_core.spice, which ``make layout`` draws,
extracts and writes. Magic's netlist drops the self-heating switch from
every npn13G2, and layout/selft.py puts ``selft={hbt_selft}`` back in that
copy. Use the kit's corner libraries for MOS, HBT, rppd and cap_cmim.

Set ``.param hbt_selft=0`` after the cells, as every testbench does, or
keep the kit's self-heating and give the operating point .nodeset values
for every net of the macro from the end of a supply ramp from 0 V (``uic``),
as the ac bench does (benches/op_hints.inc and benches/op_hints.ctl). Every
cell defines hbt_selft=1, the kit's default, but with self-heating on the
plain operating point of the macro fails without those hints, at the
reference's cascode-gate replica xq_cg1. No unit dissipates more than
about 40 uW, which heats it by about 0.5 K, so every other figure in this
datasheet is simulated with self-heating off. With self-heating on at tt
(``make selfheating``) the ac bench with the ramp hints gives 48.665 MHz
and Q 0.7078, and a power-up from 0 V settles to 1 % in 85.6 ns and steps
between half scales with 4.50 % overshoot and a 7.09 ns fall. Self-heating
on has been run at tt only.

The testbenches run with ``.option method=gear reltol=1e-4`` and one
thread. .noise needs the default sparse solver, because KLU breaks it.
Every run also sets ``rshunt=1e12``. An open bank switch leaves its bottom
plate on nothing but its drain junction, and without the shunt the plain
operating point failed gmin and source stepping. Every deck that needs the
enabled operating point takes the power-up hints above (benches/powerup.inc
and benches/powerup.ctl).

6.2 Source and load
~~~~~~~~~~~~~~~~~~~

Drive inp and inn through 50 ohm each from a common mode of 1.5 V and load
outp and outn with 200 ohm each to 1.2 V and 0.5 pF each, as in section 3.
The output is a current, so the differential output voltage is 200 ohm
times x2+ - x2-, about 32 mV peak at full scale. Feed vdd through no more
than the 1 ohm of the testbenches, and drive en through 100 ohm with a
1 ns edge.

7. Open items
-------------

The items below are open at this revision, each under its key in
signoff/pending. No limit of the specification is eased by any of them.

=======================  ==========================================================================================
Item                     State
=======================  ==========================================================================================
extracted_selft          Magic's netlist drops selft, which layout/selft.py restores in a copy
crossings                the split bench found no operating point at ss, 3.6 V, -40 C
delay_budget             V-to-I and splitter add about 600 ps at 50 MHz against 50 ps, removed as latency
current_budget           gyro_split draws 1.01 mA against its 0.30 mA target, the macro 2.34 mA against 4 mA
cutoff_sigma             7.5 % cutoff sigma at tt against the plan's 5 % aim
excess_phase             integrator 1 adds 2.92 degrees at tt against 2, and 2.68 to 3.36 across corners
thd_mismatch             5 of 10 mismatch samples of the full-scale tone below -35 dBc against an aim of 8
beta_compensation        base-current compensation of the capacitor nodes is not built
chain_wake_vce           Qd reach 1.474 V in a long-range wake at ss_cold against an aim of 1.40 V
supply_term              I0 moves 0.29 % between 3.0 and 3.6 V at tt
overdrive_vce            at 1.5 times full scale the V-to-I pair reaches 2.52 V VCE and THD -31.94 dBc
model_hd3                the model's HD3 at 5 MHz is 3 to 29 dB below the transistors', and its knee bends late
trim_step_short          the short-range step from code 7 to 8 is 2.95 % against the 2.5 % of the step budget
mode_change_vce          Qd of integrator 1 reaches 1.513 V at ss_cold in the short-range wake of the mode bench
ff_hot_operating_point   the macro's operating point at ff_hot needs true gmin stepping, several minutes a run
ci_time                  the whole .ci/run takes more than its 200 CPU minutes
cutoff_mismatch_corners  the untrimmed cutoff under mismatch gives 37.08 to 45.08 MHz at ss_cold and 53.64 to 64.97 MHz at ff_hot after three recorded attempts (section 5)
=======================  ==========================================================================================

8. Model and long sweeps
------------------------

The system model, model/gyrologfilter.va, holds the filter as its state
equations in Verilog-A and is compiled by OpenVAF. Its cutoff, Q, cubic
coefficient and supply current come from block runs at the same corner,
never from the filter's own ac run, and the model row holds its -3 dB
frequency against the transistors'. The model, its parameters and its
sources are described in doc/model.rst.

8.1 Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives one run of the model bench at each corner (``make
model-bench``, ``signoff sim signoff/gyrologfilter.toml model``). The filter
figures are the extracted core with the other blocks schematic, and the
model figures come from the model.

=============================  ========  ========  ========
Figure                         tt        ss_cold   ff_hot
=============================  ========  ========  ========
fc_error_pct (at most 5)       0.40      0.45      0.18
-3 dB frequency, filter (MHz)  48.753    40.393    59.394
-3 dB frequency, model (MHz)   48.559    40.212    59.285
Q, filter                      0.709     0.707     0.710
Q, model                       0.717     0.714     0.720
HD3 at 5 MHz, filter (dBc)     -49.5     -48.0     -52.3
HD3 at 5 MHz, model (dBc)      -59.4     -77.4     -55.4
Supply, filter (mA)            2.340     1.911     2.959
Supply error, model (%)        -0.013    -0.008    -0.016
=============================  ========  ========  ========

The model's third harmonic is 3 to 29 dB below the transistors'. The cubic
coefficient holds only the part of the V-to-I and splitter distortion that
is in phase with a cubic term, and the integrators' own distortion is not
modelled. At 1.5 times full scale one transistor tone at tt gave -31.9 dBc
of THD against -36.1 dBc from the model, so the model's knee bends later
than the V-to-I, which clips there (section 4.4). Both stand as open items
(model_hd3).

8.2 Long sweeps
~~~~~~~~~~~~~~~

``make model-sweeps`` runs the model bench at tt and then model/sweeps.py on
its parameters, and writes doc/model_sweeps.csv. Every figure in the table
comes from the model. THD counts harmonics 2 to 7 over one period after a
50 ns lead-in.

==============================  ===================================  ==============
Sweep                           Range                                Result (model)
==============================  ===================================  ==============
THD against amplitude           0.1, 0.5, 1.0, 1.5 of full scale     -99.7, -71.6,
                                at 5 MHz                             -59.4, -36.1 dBc
THD against frequency           1, 10, 20, 30 MHz at full scale      -59.4, -59.9,
                                                                     -64.5, -70.1 dBc
Two-tone intermodulation        9 and 10 MHz, half scale each        IM3 -62.0 dBc
Long spectrum                   20 periods of 5 MHz, full scale      largest spur
                                                                     -153.6 dBc
==============================  ===================================  ==============

The dynamic range and the SNR come from the transistors' .noise, not from
the model (section 4.6, ``make noise-snr``).

.. figure:: plots/model_thd_amplitude.png

   THD against amplitude at 5 MHz from the model with the tt parameters of
   the model bench (``make model-sweeps``).

9. Capacitor bank: trim and short-range mode
--------------------------------------------

9.1 Structure
~~~~~~~~~~~~~

Each capacitor node (c1p, c1n, c2p, c2n) is a bank of equal cap_cmim units,
38.0 fF on the C1 nodes and 34.6 fF on the C2 nodes, in two slices. Slice A
holds six binary trim bits (1 to 32 units). Slice B holds the same six bits
and 47 fixed units. Every unit's top plate is on the node and its bottom
plate on an hv NMOS switch to vss in gyro_trim, 12 um of switch a unit, so
the switch's gate sees the whole of vdd while the node carries the readout
bases and the signal. One code drives all four nodes, so C1/C2 and Q do
not move with it. Every unit, fixed or switched, sits in gyro_core's
common-centroid array (section 1.2).

The table gives which units are on in each mode.

==============  ==============================  ==============================
Group           Long range (sr low)             Short range (sr high)
==============  ==============================  ==============================
Slice A bits    on where the code's bit is set  on where the code's bit is set
Slice B fixed   on                              open
Slice B bits    on where the code's bit is set  open
==============  ==============================  ==============================

The code is the value on trim5 to trim0 XOR 29, so pins tied to vss give
code 29, a little below the middle of the range, because the steps are
largest in relative terms at low codes. Raising the code adds capacitance
and lowers the cutoff. An open switch leaves its drain junction and the plate
wiring in series with its units, which keeps part of their capacitance on
the node.
The node also carries about 1.05 pF that no code switches, about 0.5 pF of
wiring and 0.55 pF of npn13G2 junctions, so slice A needs no fixed part
(failure note on the bank's unswitched capacitance).

The decode is static hv CMOS and draws leakage only. In sleep the nodes
discharge to vss, so no switch has vdd across it.

9.2 Trim at test
~~~~~~~~~~~~~~~~

Each mode is trimmed with its own code, at 27 C and 3.3 V, and the system
applies the matching code together with sr. The code is then held over
-40 to 125 C and 3.0 to 3.6 V. The procedure, as the trim bench runs it
(benches/trim.py, one ngspice run of one die for both modes), is:

1. Measure the -3 dB cutoff at the default code.
2. Predict the code from that cutoff and the bank's weights, taking the
   cutoff as inversely proportional to the closed units plus the node's
   unswitched capacitance in units (49.4 units in long range, 44.2 in
   short range, fitted to codes 0, 29 and 63 at tt).
3. Measure the predicted code and correct it once from that measurement.
   The correction is needed because the chain poles stay put while the
   capacitors move, so a 1/C prediction alone lands up to about 2 % off.
4. Measure the chosen code at the die's own supply and temperature.

The trim rows of the sign-off run hold every trimmed cutoff within 50 MHz
+- 3 % in long range and 100 MHz +- 3 % in short range, at every corner on
the nominal models and on three fixed-seed mismatch samples. The table
gives the nominal search (``signoff run signoff/gyrologfilter.toml``, rows
trimmed and trimmed_short, extracted core). The untrimmed column is the
default code at the corner's own supply and temperature.

=======  =========  =======  =====  =======  =========  =======  =====  =======
Corner   Long,      Long,    Long   Long,    Short,     Short,   Short  Short,
         untrimmed  at 27 C  code   trimmed  untrimmed  at 27 C  code   trimmed
=======  =========  =======  =====  =======  =========  =======  =====  =======
tt       48.94      48.94    27     50.24    98.22      98.22    28     99.49
ss_cold  40.86      41.05    16     49.15    83.76      84.50    18     99.22
ff_hot   59.01      59.34    44     49.47    115.65     115.69   41     99.59
=======  =========  =======  =====  =======  =========  =======  =====  =======

All cutoffs are in MHz. The at 27 C columns give the default code at 27 C
and 3.3 V on the corner's process and passives, from which the search
starts. The
three mismatch samples of each corner, from the same run, give trimmed
cutoffs of 49.45 to 50.14 MHz in long range and 98.10 to 100.35 MHz in
short range.

Ten mismatch samples a corner (``make trim-samples``, run at tt and ss_cold
only) give the figures below. ff_hot was not run, because its slow
operating point (open item ff_hot_operating_point) makes ten samples there
cost about 100 CPU minutes.

=======  ========  ===================  ===================  ===================  ===================
Corner   Samples   Long untrimmed       Long trimmed         Short untrimmed      Short trimmed
=======  ========  ===================  ===================  ===================  ===================
tt       10 of 10  44.48 to 53.94       49.67 to 50.28       88.83 to 108.48      99.42 to 100.64
ss_cold  9 of 10   37.09 to 45.07       49.00 to 49.99       75.60 to 92.57       98.10 to 99.34
=======  ========  ===================  ===================  ===================  ===================

Every figure is in MHz, and every trimmed one lies within +- 3 %. Sample 5
at ss_cold gave no figure and stands as a listed miss: the DC gain of its
default-code run at 27 C came out at 0.0624 against 0.080 nominal, outside
the trim bench's 20 % guard against a wrong operating point, and the run
stopped there. Whether that gain is the sample's own or a wrong operating
point has not been checked.

9.3 Cutoff against code
~~~~~~~~~~~~~~~~~~~~~~~

The cutoff falls at every code step in both modes. In long range the code
spans 0.62 to 1.44 of the default code's node capacitance. The table gives
the cutoff at selected codes, at tt from every code (``make trim-codes``,
doc/trim_codes.txt) and at ss_cold from 17 codes (``make
trim-codes-corners``), at the corner's own supply and temperature,
extracted core.

====  =========  ==========  =========  ==========
Code  tt long    tt short    ss_cold    ss_cold
                             long       short
====  =========  ==========  =========  ==========
0     78.91      164.78      66.75      144.47
4     72.70      150.65      61.31      131.19
8     67.21      138.02      56.57      119.76
12    62.81      128.34      52.76      110.80
16    58.61      119.30      49.15      102.55
20    55.19      111.72      46.21      95.79
24    52.17      105.08      43.62      89.89
29    48.94      98.22       40.86      83.76
32    46.93      93.88       39.15      79.94
36    44.77      89.29       37.30      75.85
40    42.64      84.97       35.52      72.04
44    40.87      81.32       34.01      68.85
48    39.13      77.75       32.53      65.74
52    37.63      74.64       31.25      63.03
56    36.20      71.77       30.07      60.52
60    34.93      69.18       28.98      58.27
63    34.09      67.48       28.28      56.79
====  =========  ==========  =========  ==========

The largest step of the tt run is 2.47 % of the cutoff in long range and
2.95 % in short range, both at the carry from code 7 to 8, where bits 0 to
2 weigh a little less than their share because their plate wiring is a
larger part of their units. Long range meets the 2.5 % step of the trim
budget, short range does not (open item trim_step_short). The ff_hot code
curve was not run, because an analysis at ff_hot takes several minutes
(open item ff_hot_operating_point). The trim rows run ff_hot on the nominal
models and three samples.

.. figure:: plots/bank_codes.png

   Cutoff against code in both modes at tt and ss_cold, ``make
   trim-codes`` and ``make trim-codes-corners``, extracted core. The bands
   are 50 and 100 MHz +- 3 %.

9.4 Short range
~~~~~~~~~~~~~~~

Short range needs an ADC driver and ADC that follow 100 MHz. At the
default code it lands a few % below 100 MHz, and the trim takes it there.
The table gives the short-range figures of the sign-off run at the default
code (``signoff run signoff/gyrologfilter.toml``, ac, tone at vcm_in 1.5 V
and noise benches at sr = 1, extracted core).

=======  ======  =====  =======  ============  ===========  ==============
Corner   Cutoff  Q      Peaking  THD, 5 MHz    Largest VCE  Dynamic range
         (MHz)          (dB)     FS (dBc)      (V)          (dB, estimate)
=======  ======  =====  =======  ============  ===========  ==============
tt       98.23   0.715  0.0016   -48.79        1.13         50.12
ss_cold  83.78   0.711  0.0003   -47.15        1.12         50.69
ff_hot   115.63  0.718  0.0010   -51.41        1.08         49.43
=======  ======  =====  =======  ============  ===========  ==============

The dynamic range integrates the output noise of .noise from 10 kHz to
200 MHz in short range against the full-scale tone, about 3 dB below long
range (53.14, 53.74 and 52.40 dB in the same run). No damping group is
switched with the mode, and Q rises only from 0.709 to 0.715 at tt.

.. figure:: plots/bank_short_range.png

   Response at the default code in both modes at the three corners,
   ``signoff run signoff/gyrologfilter.toml``, extracted core.

9.5 Mode change
~~~~~~~~~~~~~~~

An open bottom plate follows its node and leaks toward vss only slowly, so
closing slice B after a wake-up in short range, or taking the code's major
carry (31 to 32), steps the node charge while the filter runs. The mode
bench wakes the macro from sleep in short range, lets sr fall 600 ns
later, then takes the major carry after another 600 ns, with a half-scale
DC input. The table gives the settling to 1 % of full scale after each
event and the largest VCE of any npn13G2 over the run (mode_change and
mode_change_vce rows, ``signoff run signoff/gyrologfilter.toml``).

=======  =========  ==========  ============  ===========
Corner   Wake (ns)  sr falls    Major carry   Largest VCE
                    (ns)        (ns)          (V)
=======  =========  ==========  ============  ===========
tt       88.5       20.6        21.4          1.34
ss_cold  99.1       23.9        24.5          1.513
ff_hot   84.3       17.9        19.0          1.26
=======  =========  ==========  ============  ===========

Settling meets 500 ns with a wide margin. At ss_cold the chain junctions
of integrator 1 reach 1.513 V during the short-range wake, above the 1.5 V
of the row (open item mode_change_vce).

9.6 Sleep
~~~~~~~~~

The bank adds only its decode's leakage. The power-down current at ff_hot
is 0.084 uA with the bank (sleep bench, ``signoff run
signoff/gyrologfilter.toml``), under the bank's 1 uA aim.
