.. ---------------------------------------------------------------------------
.. design_review.rst    review findings and the runs that cover them
.. ---------------------------------------------------------------------------

gyrologfilter design review
===========================

1. Plan review
--------------

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was fixed in the plan. The
last column gives the covering run of ``signoff sim`` on the schematic and
whether it meets the finding there. Figures are from the whole circuit unless
the entry names a block bench.

The following table lists the findings.

====  =============================================  ===================  ==========================================  ==============================  =====================================
ID    Failing case                                   Severity             Fix                                         Covered by                      Met
====  =============================================  ===================  ==========================================  ==============================  =====================================
DR1   5 degrees of excess phase per integrator       blocks cutoff        at most 2 degrees per integrator at tt      cutoff and peaking rows, ac     met, Q 0.7072 (tt), 0.7058 (ss_cold), 0.7090 (ff_hot), peaking 0 dB
      raise Q to 0.81 and fc by 11 %                                      (DR13), poles scale with I0 or Iq,          bench prints Q
                                                                          damping set for Q = 0.707 with excess
                                                                          phase
DR2   single devices give about 20 % sigma per       blocks               gain-setting junctions built from 16        cutoff_mismatch row, 30         row met, 30 samples 43.2 to 54.8 MHz; sigma 2.97 MHz, 6.1 % against the 5 % aim (pending cutoff_sigma)
      translinear loop and 10 % on fc                cutoff_mismatch      written-out units, cutoff sigma at most     samples
                                                                          5 % at tt
DR3   centring allocation over-committed, 39.8 and   blocks cutoff        48.8 +- 0.2 MHz at tt, +-1.2 % elsewhere,   cutoff row at three corners     met, 40.39 to 59.39 MHz at the corners and 40.32 to 59.54 MHz at the crossings with the extracted core, tt 48.75 MHz and Q 0.709 (section 5)
      60.0 MHz at the corners                                             Q drift at most 0.004
DR4   PTAT Iq makes full scale 5.15 Iq cold and      risks thd, vce_tone  Iq and class-A biases temperature-flat,     thd and vce_tone rows, tone     met, fs_over_iq 3.8 to 4.7 (x2 rest current as Iq), THD -48.4 dBc worst
      3.0 Iq hot                                                          only I0 is PTAT                             bench prints fs_over_iq
DR5   V-to-I collector range cannot be met by a      risks vce_tone, thd  cascode gates follow the sensed input       thd, vce_tone, vce_wake and     met, vce_tone 1.19 V, vce_wake 1.46 V, thd -48.4 dBc worst
      VBE-referred cascode at both common modes                           common mode plus a fixed drop               wakeup at vcm_in 1.35 and 1.65
DR6   function_tt had no delay budget or latency     blocks function_tt   best-fit latency removed, 50 ps outside     function_tt and function rows   met, function_tt 4.2 %, function 1.5 % worst; group delay outside the loops is about 0.6 ns (pending delay_budget)
      definition, 13 to 21 % error                                        the loops, loop poles sized at the
                                                                          smallest pulse current
DR7   capacitor-node noise reaches the state         risks dynamic_range  I0 = Iq = 40 uA, about 5 pF per half, no    noise bench, five largest       met, 52.6 to 53.8 dB (estimate)
      scaled by Iq/I0, 49.8 dB                                            PMOS mirror in the loops                    contributors in its post log
DR8   THD shares added in power, 1.4 dB left         risks thd            shares of -55, -55, -45 and -55 dBc, V-to-  thd row, three corners, two     met, THD -48.4 dBc worst
                                                                          I bias sized at ss_cold                     common modes
DR9   replica of a cascode gate on two VBE with a    minor                replica fed from a single hv PMOS           idle bench prints               met, idle bench feed_vcn_margin_v 0.37 V at tt
      cascoded feed enters triode cold                                                                                feed_vcn_margin_v
====  =============================================  ===================  ==========================================  ==============================  =====================================

2. Review of the follower-form integrator
----------------------------------------

The integrator was changed to followers onto the capacitors, constant
damping sinks and cross copies, and the changed plan was reviewed again.

The following table lists these findings.

====  =============================================  ===================  ==========================================  ==============================  =====================================
ID    Failing case                                   Severity             Fix                                         Covered by                      Met
====  =============================================  ===================  ==========================================  ==============================  =====================================
DR10  a split between the + and - paths of a         risks thd            cross copies join the matching rule,        thd row, make samples           not met: the tone bench's seed-7 sample gives -37.5 to -38.7 dBc at every corner, but 5 of 10 samples at tt exceed -35 dBc after the splitter groups were doubled (section 5, R3-3, pending thd_mismatch); thd row met
      coefficient turns the pair's common part                            h = 0, one fixed-seed mismatch sample of
      into a second harmonic                                              the tone
DR11  base current of readouts and copies is a       risks thd            compensation through npn13G2 devices that   thd row, tone at slow process   not built (pending beta_compensation); thd met without it, -43.0 dBc (before the capacitor trim) and Q 0.7048 at slow process, 3.0 V and 125 C
      loss that moves with the signal and beta                            track beta, tone run at slow process and    and 125 C
                                                                          125 C
DR12  supply table undercounted x2 at h = 2          minor                h = 0, block currents printed against the   idle bench, idd per block       met, idle bench prints each block, gyro_split over its target (pending current_budget)
                                                                          table
DR13  1 degree per integrator does not fit 16-unit   minor                2 degrees per integrator at tt, absorbed    ac bench Q at three corners,    Q drift 0.0018 met; integrator 2 adds 1.66 degrees (tt), 1.91 (ss_cold), 1.47 (ff_hot) in the ac bench; on the extracted core at each corner's f0 integrator 1 adds 2.92 (tt), 2.68 (ss_cold), 3.36 (ff_hot) and integrator 2 0.80, 0.78, 0.91 (model bench); integrator 1 misses 2 degrees and 0.3 degree (pending excess_phase, failure note on integrator 1 over its excess-phase budget)
      junctions                                                           by the damping, at most 0.3 degree          integ block bench
                                                                          between corners
====  =============================================  ===================  ==========================================  ==============================  =====================================

3. Second review of the checks
------------------------------

A second reading of the plan found three cases in the wake and sleep checks
and in the use of the extracted core.

The following table lists these cases.

====  =============================================  ===================  ==========================================  ==============================  =====================================
ID    Failing case                                   Severity             Fix                                         Covered by                      Met
====  =============================================  ===================  ==========================================  ==============================  =====================================
SR1   a reference that never starts leaves the       blocks wakeup        final value from an enabled operating       wake bench                      met, final value checked, 79 to 104 ns at every corner and common mode
      output at zero, so settling reads 0 ns and                          point at the same input, held within 25 %
      passes                                                              of half of full scale, and each wake must
                                                                          end inside the 1 % band
SR2   no bench measures cutoff and peaking with      blocks cutoff,       a gyro_core configuration of kind analog    core configuration, ac deck     met, signoff/gyro_core.toml runs the ac deck on the extracted core, 40.39 to 59.39 MHz
      the extracted core, 150 fF more per node       peaking              runs the ac deck with the extracted core
      moves ss_cold fc below 40 MHz                                       at every corner
SR3   no bench lowers enable, so a second wake and   blocks wakeup,       wake bench runs on, 1 us of sleep, on and   wake and sleep benches          built, powerdown 0.038 uA after operation; second wake 104 ns worst
      sleep after operation are untested             powerdown            takes the worse wake, sleep bench starts
                                                                          enabled and measures after en falls
====  =============================================  ===================  ==========================================  ==============================  =====================================

4. Reference repairs
--------------------

The landed reference was run with the startup bench and a probe of every
npn13G2. These are repairs rather than plan faults.

The following table lists them.

====  =============================================  ===================  ==========================================  ==============================  =====================================
ID    Failing case                                   Severity             Fix                                         Covered by                      Met
====  =============================================  ===================  ==========================================  ==============================  =====================================
LR1   collectors referred to the supply minus one    blocks vce_tone,     every reference collector behind an hv      vce rows, startup bench         met, vce_ref_max_v 0.816 V (tt),
      VSG put npn13G2 devices at 1.55 to 2.05 V      vce_wake             NMOS cascode or on a VBE stack              vce_ref_max_v                   0.862 V (ss_cold), 0.727 V (ff_hot)
LR2   I0 R/T 0.989 (ss_cold) and 1.019 (ff_hot) of   blocks cutoff        cascoded ratio side, 8 to 64 units, flat    startup bench i0rt_rel          met at the corners, 1.0038 (ss_cold),
      tt                                                                  offset against the emission coefficient                                     1.0036 (ff_hot); 0.991 and 1.010 at
                                                                          slope                                                                       the crossings (pending
                                                                                                                                                      ptat_crossings)
====  =============================================  ===================  ==========================================  ==============================  =====================================

5. Third review: crossings and the drawn core
---------------------------------------------

The whole circuit was run at the crossings of the temperature range with the
process corners, and the changed plan for the cutoff, the mismatch aims and
the core layout was reviewed again. The covering runs are the clean-clone
sign-off run with the extracted core unless the entry says otherwise.

The following table lists these findings.

====  =============================================  ===================  ==========================================  ==============================  =====================================
ID    Failing case                                   Severity             Fix                                         Covered by                      Met
====  =============================================  ===================  ==========================================  ==============================  =====================================
X1    the locked corners pair cold with high         blocks cutoff at     rows cutoff_crossings and                   ac bench at every corner with   met, 40.32 to 59.54 MHz over the
      passives, so rppd's slope hides in them        the crossings        peaking_crossings at -40 and 125 C of       temp -40 and 125                three corners and both ends of the
                                                                          every corner                                                                temperature range, peaking at most
                                                                                                                                                      0.0013 dB
R3-1  fast over slow at one temperature is 1.504     blocks               start-up detector base current halved,      ac bench, failure note on the   met, 1.474 (-40 C) and 1.473 (125 C)
      and 1.513, above the window's 1.5              cutoff_crossings     beta helper load levels Q, ratio recorded   crossing cutoff                 with the extracted core; a 0.29 %
                                                                          per attempt                                                                 supply term of the chain feeds is
                                                                                                                                                      left (pending supply_term)
R3-2  the PTAT offset against the emission           blocks               offset removed, a flat current into a foot  ac bench fc_norm, startup       met, fc_norm 0.937, 0.929 and 0.919
      coefficient undoes the loops' own              cutoff_crossings     of rppd tilts I0 R/T, capacitors trimmed    bench i0rt_rel                  at -40, 27 and 125 C (tt), margins
      cancellation of n                                                   so the extremes sit at equal margins                                        0.79 % and 0.78 %
R3-3  larger groups cannot meet the mismatch THD     risks thd            splitter groups outside the loops doubled,  make samples, make              not met, 5 of 10 samples below -35
      aim within the excess-phase budget                                  ten fixed-seed samples recorded per         sensitivity, tone bench         dBc after two attempts (schematic),
                                                                          attempt                                     thd_mismatch_dbc                two thirds of the second harmonic
                                                                                                                                                      inside the core (pending
                                                                                                                                                      thd_mismatch)
R3-4  seven hv NMOS in gyro_core cannot be drawn     blocks the core      follower cascodes and capacitor switches    signoff/gyro_core.toml drc and  met, zero DRC errors, LVS match of
      from the kit's fixed cells                     configuration        moved to gyro_integ, core holds npn13G2     lvs                             256 npn13G2 and 16 cap_cmim, SIGNOFF
                                                                          and cap_cmim only                                                           PASS
R3-5  odd unit counts fill no common-centroid quad   minor                24 damping units and 8 cross copies a       lvs, ac bench Q                 met, Q 0.709 at tt on the extracted
                                                                          half, capacitors trimmed again                                              core
X2    chain Qd at 1.457 V during wake at ss_cold     risks vce_wake       twelve recorded tries; an hv PMOS clamp     wake bench vce_max_v, failure   not met, 1.474 V at ss_cold with the
                                                                          held 1.33 V but stopped two operating       note on the Qd collector at     extracted core, under the 1.5 V row
                                                                          points at ss_cold and was removed           wake                            (pending chain_wake_vce)
X3    the seed-7 tone sample finds no operating      risks thd under      the sample starts from a supply ramp, and   make samples, sample 7          met, the sample runs at every corner:
      point at ss_cold and 1.65 V                    mismatch             from an operating point where the ramp                                      -38.1 dBc (tt), -38.7 and -38.6 dBc
                                                                          fails                                                                       (ss_cold), -37.5 dBc (ff_hot); the sample left CI for make samples (R5-7)
X4    the reference's own loops have no margin       risks stability,     PTAT, VBE, helper and kick loops in the     loops bench pm_min_deg          met, 49.9 degrees smallest (splitter,
      shown                                          startup              loops bench, 1 pF from each helper                                          ff_hot); both helper loops had none
                                                                          collector node to the follower collector                                    before the fix, and vbn0 no longer
                                                                                                                                                      rings
====  =============================================  ===================  ==========================================  ==============================  =====================================

6. Fourth review: mismatch at the corners, operating points and the model
-------------------------------------------------------------------------

The drawn core was run on mismatch samples at ss_cold and ff_hot, the macro
was run with the kit's default self-heating, and the plan for the model and
the planted faults was read again. The covering runs are named in each
entry. Core figures are from the extracted core with the other blocks as
schematic.

The following table lists these findings.

====  =============================================  ===================  ==========================================  ==============================  =====================================
ID    Failing case                                   Severity             Fix                                         Covered by                      Met
====  =============================================  ===================  ==========================================  ==============================  =====================================
R4-1  mismatch at ss_cold and ff_hot crosses the     risks cutoff at the  distribution stated in the datasheet at     make samples-corners,           stated, datasheet section 5; the
      window, the kit's passives take 1.494 of 1.5   corners              every corner, capacitor bank for a trim     datasheet section 5             capacitor bank is later work
R4-2  ac samples 4 and 5 at ss_cold find no          risks every bench    ac decks take .nodeset hints on every net   make samples-corners            met, all twenty samples solve,
      operating point                                under mismatch       from a 300 ns power-up ramp, no circuit                                     35.97 to 42.58 MHz (ss_cold) and
                                                                          change (failure note on the ac samples'                                     52.65 to 62.41 MHz (ff_hot)
                                                                          operating point)
R4-3  no DC operating point at tt with the kit's     risks every row in   three attempts without hints failed; the    make selfheating, failure note  met with hints, ac at tt 48.665 MHz,
      default self-heating                           a user's simulation  ac bench's ramp hints on all 96 nets        on the operating point with     Q 0.7078; power-up settles in 85.6
                                                                          solve it, the datasheet says how to         self-heating on                 ns, step overshoot 4.50 %; no
                                                                          simulate the macro                                                          operating point without hints
R4-4  a configuration of kind models labels every    blocks extracted     the drawn core's configuration holds        signoff/gyro_core.toml          met, SIGNOFF PASS with the five
      row schematic                                  rows                 cutoff, cutoff_crossings,                                                   rows on the extracted core
                                                                          cutoff_mismatch, peaking and
                                                                          peaking_crossings
M1    a schematic fault in gyro_core never reaches   blocks the faults    the damping-quad fault patches              faults check of                 met, caught by spec:cutoff (69.04
      the extracted core that is simulated           check                layout/gyro_core.py and the schematic       signoff/gyrologfilter.toml      MHz, Q 0.859 at ff_hot in a trial
                                                                          together and builds with make layout                                        run of the ac bench on the patched
                                                                                                                                                      copy)
M2    a tanh limit swamps the cubic term             risks THD figures    knee u/(1 + (u/IL)^16)^(1/16) with          model bench, make model-sweeps  knee in place; the model gives
                                                     from the model       IL = 240 uA, a3 fitted with the knee in                                     -36.1 dBc at 1.5 times full scale
                                                                          place                                                                       against -31.9 dBc from one transistor
                                                                                                                                                      tone (pending model_hd3)
M3    a3 from a tone from rest measures the start    risks the cubic      40 ns lead-in and one period, sign of a3    model bench, tests of its       built; HD3 of the model 3 to 29 dB
      transient                                      coefficient          from the phase of H3                        one-period FFT                  low against the filter's (pending
                                                                                                                                                      model_hd3)
M4    f0 and Q from the judged ac run meet the       blocks the model     f0, Q, a3 and supply from block runs at     model row, command fault        met, fc_error_pct 0.40 (tt), 0.45
      model row by construction                      row                  the same corner, the damping fault also     damping_quad_model              (ss_cold), 0.18 (ff_hot); the fault
                                                                          runs the model bench                                                        gives block Q 0.870 and a model
                                                                                                                                                      cutoff of 68.67 MHz at ff_hot
M5    class-AB shot noise grows with the halves      minor                dynamic range from idle .noise labelled,    make noise-snr, datasheet       met, idle 53.14 dB (tt), 53.77
                                                                          SNR against amplitude from .noise at DC     section 4.6                     (ss_cold), 52.39 (ff_hot); SNR at
                                                                          inputs as a quasi-static estimate                                           full scale 50.82, 51.06 and 50.45 dB
====  =============================================  ===================  ==========================================  ==============================  =====================================

7. Fifth review: the model landing and the capacitor bank
---------------------------------------------------------

The landed model, faults and datasheet were read again, and the capacitor
bank's plan was reviewed by a reviewer who had only the specification and
the plan. R5-2 to R5-5 belong to the next revision (model distortion and
wake-up, inputs above full scale, THD under mismatch on the extracted core)
and are listed here as open. Bank figures are from the extracted core with
the other blocks as schematic.

The following table lists these findings.

====  =============================================  ===================  ==========================================  ==============================  =====================================
ID    Failing case                                   Severity             Fix                                         Covered by                      Met
====  =============================================  ===================  ==========================================  ==============================  =====================================
R5-1  the README opens with commands, not with what  minor                the README opens with the IP, its block     README                          met
      the macro is and how it stands                                      diagram and a table of the specification's
                                                                          rows with their worst figures and runs,
                                                                          then points to the datasheet
R5-2  the model's THD is 10 to 23 dB below the       risks every          next revision: distortion terms of both     model bench, model_hd3          open, pending model_hd3
      transistors' over the amplitude sweep at tt    distortion figure    orders from block runs of the V-to-I,
                                                     from the model       splitter and integrators
R5-3  the model wakes as a 20 ns first-order state   risks the model's    next revision: wake delay and settling      model bench                     open
      taken from no run, four times early            use for sleep        from block runs
                                                     planning
R5-4  a tone at 1.5 times full scale drives the      risks reliability    next revision: a collector clamp or         overdrive row                   open, pending overdrive_vce
      V-to-I pair to 2.52 V VCE                      of the input pair    current limit up to three times full scale
R5-5  THD under mismatch is quoted from a run on     risks thd under      next revision: ten samples on the           make samples, datasheet         open, pending thd_mismatch
      the schematic core                             mismatch             extracted core and a structural third
                                                                          attempt
R5-6  the sizing tables' measurements have no tests  minor                measurements moved into pure functions      tests/test_tables.py, 24 tests  met, table_tests closed
                                                                          with known-answer, both-order and
                                                                          garbled-input tests
R5-7  CI took 272 CPU minutes, which 2 cores cannot  blocks landing on a  extracted rows judged once in gyro_core's   time of .ci/run on a clean      not met, about 410 CPU minutes
      finish in 120 minutes                          2-core machine       file, the tone's mismatch sample moved to   clone                           (pending ci_time); the README's first
                                                                          make samples, one operating point per loop                                  command took 4.9 minutes of wall time
                                                                          injection and 10 points a decade in the                                     on a fresh clone
                                                                          loops bench, the pulse record ended at 70
                                                                          ns
B1    two equal slices cannot give 100 MHz, because  blocks               slice B's fixed part sized from the         trimmed_short, ac at sr = 1,    met after trim, 99.22 to 99.59 MHz
      unswitched and open-switch capacitance stay    trimmed_short        extracted core; the node's unswitched       failure notes on the bank       nominal and 98.10 to 100.35 MHz on
      on the node in short range                                          capacitance proved larger than planned                                      three samples a corner; untrimmed
                                                                          (HBT junctions), so slice A has no fixed                                    98.23 MHz at tt
                                                                          part and each mode has its own code
B2    four bits give 5.2 % steps and a one-shot 1/C  risks trimmed        six bits of 38 fF units, range 0.62 to      trimmed, trim_steps, make       met, 49.15 to 50.24 MHz nominal,
      prediction lands 1.6 % off                                          1.44 of the default code's capacitance,     trim-codes                      49.45 to 50.14 MHz on three samples a
                                                                          search predicts, corrects once at 27 C and                                  corner; largest long-range step 2.47
                                                                          measures at the corner                                                      %; short range 2.95 % (pending
                                                                                                                                                      trim_step_short)
B3    a switched damping group for short range       risks the            no damping group                            peaking_short                   met, at most 0.0016 dB, Q 0.711 to
      would give Q 0.61                              short-range Q                                                                                    0.718
B4    ten samples at three corners in both modes     breaks the           three fixed-seed samples a corner in CI     make trim-samples, make         built; trim rows 12 runs in CI; make
      need about 180 ac runs                         30-minute aim        with both modes in one run, ten samples     trim-codes                      trim-samples run at tt and ss_cold,
                                                                          and every code as make targets                                              ff_hot not run (datasheet section
                                                                                                                                                      9.2)
B5    a mode-change bench that starts awake sees no  risks mode_change    the mode bench wakes in short range from    mode_change, mode_change_vce    settling met, 84 to 99 ns after each
      charge step                                                         sleep, lets sr fall and takes the major                                     change; VCE 1.513 V at ss_cold
                                                                          carry                                                                       (pending mode_change_vce)
R5-8  the documents give the cutoff under mismatch   misleads users       README and datasheet say both fail, with    make samples-corners, mode      stated
      and the short-range wake VCE as met                                 figures                                     bench
R5-9  the untrimmed cutoff under mismatch leaves     blocks cutoff        row in CI; three recorded attempts, none    cutoff_mismatch_corners,        not met, worst 37.08 and 64.97 MHz
      the window at ss_cold and ff_hot                                    kept                                        failure note                    (pending)
====  =============================================  ===================  ==========================================  ==============================  =====================================
