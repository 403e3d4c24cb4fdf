.. ---------------------------------------------------------------------------
.. design_review.rst    review findings of the filter plan
.. ---------------------------------------------------------------------------

gyrologfilter design review
===========================

1. Plan review
--------------

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was fixed in the plan. The
last column says whether a run of this project now meets the covering row.
Only the reference and enable cells are built so far, so most findings have
no covering run yet.

The following table lists the findings.

====  =============================================  ===================  ==========================================  ==============================  =====================================
ID    Failing case                                   Severity             Fix                                         Covered by                      Met
====  =============================================  ===================  ==========================================  ==============================  =====================================
DR1   5 degrees of excess phase per integrator       blocks cutoff        at most 1 degree per integrator at tt,      cutoff and peaking rows, ac     not run, ac bench not written
      raise Q to 0.81 and fc by 11 %                                      poles scale with I0 or Iq, damping set      bench prints Q
                                                                          for Q = 0.707 with excess phase
DR2   single devices give about 20 % sigma per       blocks               gain-setting junctions built from written   cutoff_mismatch row, 30         not run, ac bench not written
      translinear loop and 10 % on fc                cutoff_mismatch      out units, cutoff sigma at most 5 % at tt   samples
DR3   centring allocation over-committed, 39.8 and   blocks cutoff        48.8 +- 0.2 MHz at tt, +-1.2 % elsewhere,   cutoff row at three corners     not run, ac bench not written
      60.0 MHz at the corners                                             Q drift at most 0.004
DR4   PTAT Iq makes full scale 5.15 Iq cold and      risks thd, vce_tone  Iq and class-A biases temperature-flat,     thd and vce_tone rows, tone     not run, tone bench not written
      3.0 Iq hot                                                          only I0 is PTAT                             bench prints full scale / Iq
DR5   V-to-I collector range cannot be met by a      risks vce_tone, thd  cascode gates follow the sensed input       thd, vce_tone, vce_wake and     not run, benches not written
      VBE-referred cascode at both common modes                           common mode plus a fixed drop               wakeup at vcm_in 1.35 and 1.65
DR6   function_tt had no delay budget or latency     blocks function_tt   best-fit latency removed, 50 ps outside     function_tt and function rows   not run, pulse bench not written
      definition, 13 to 21 % error                                        the loops, loop poles sized at the
                                                                          smallest pulse current
DR7   capacitor-node noise reaches the state         risks dynamic_range  I0 = Iq = 40 uA, about 5 pF per half,       noise bench, five largest       not run, noise bench not written
      scaled by Iq/I0, 49.8 dB                                            k at most 0.5, no PMOS mirror in loops      contributors
DR8   THD shares added in power, 1.4 dB left         risks thd            shares of -55, -55, -45 and -55 dBc, V-to-  thd row, three corners, two     not run, tone bench not written
                                                                          I bias sized at ss_cold                     common modes
DR9   replica of a cascode gate on two VBE with a    minor                replica fed from a single hv PMOS           idle bench prints the smallest  not run; the vcn replica in gyro_ptat
      cascoded feed enters triode cold                                                                                replica feed margin             has one PMOS feed, with about 0.2 V
                                                                                                                                                      across it at 3.0 V and -40 C
====  =============================================  ===================  ==========================================  ==============================  =====================================

2. Second review
----------------

A second reading of the plan found three cases in the wake and sleep checks
and in the use of the extracted core. All three hold for the plan and are on
the pending list until their benches exist.

The following table lists these cases.

====  =============================================  ===================  ==========================================  ==============================  =====================================
ID    Failing case                                   Severity             Fix                                         Covered by                      Met
====  =============================================  ===================  ==========================================  ==============================  =====================================
SR1   a reference that never starts leaves the       blocks wakeup        final value taken from an enabled           wake bench                      not run, wake bench not written
      output at zero, so settling reads 0 ns and                          operating point at the same input, checked
      passes                                                              near half of full scale, and the record
                                                                          must end within 1 % of full scale of it
SR2   no bench measures cutoff and peaking with      blocks cutoff,       a gyro_core configuration of kind analog    core configuration, ac deck     not built, the core is not drawn
      the extracted core, 150 fF more per node       peaking              runs the ac deck with the extracted core
      moves ss_cold fc below 40 MHz                                       at every corner
SR3   no bench lowers enable, so a second wake and   blocks wakeup,       wake and sleep benches run on, short        wake and sleep benches          not run; the gyro_ptat start-up has no
      sleep after operation are untested             powerdown            sleep, on, ipd measured after the falling                                   capacitor kick, so it repeats at each
                                                                          edge, worse of two wake-ups taken                                           wake by design
====  =============================================  ===================  ==========================================  ==============================  =====================================
