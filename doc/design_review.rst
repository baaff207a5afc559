Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete
cases through it by hand. A second reading of the plan and the specification later added six
cases (S1 to S6), which were then checked against the circuit by the shortest simulation that
shows each. The review of the first circuit added eight more (C1 to C8). The review of the
change that runs the logic as gates and holds the comparators' decisions on charge added five
more (D1 to D5), three from the loop equations and a trial gate netlist and two from reading the
landed project. The table keeps each failing case, its severity, the fix, and what covers it
now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the input shorted the loop sits in idle patterns that change with the element in
       position 1, so fixed elements in positions 2 to 7 count differently in the two
       accumulations and bias the estimate by 0.004 to 0.008 eu.
     - blocks sndr
     - Positions 2 to 7 are served by the same six elements in data-weighted rotation in both
       accumulations, during calibration only.
     - startup_cal (transistors, one exchange); model_sndr is not built yet
   * - R2
     - Input pair sized at Cp = Cs + Ci gives a feedback factor of 0.24 and 1.67 us settling
       before slewing.
     - blocks settling
     - Cp near 1 pF, Cu = 200 fF, beta times GBW of at least 1.2 MHz at the worst corner.
     - settling at 0 C and 70 C at every corner; noise
   * - R3
     - Held-phase .noise integrates the leakage noise of the off top-plate switches and reads
       93 to 590 uV.
     - blocks noise
     - .noise on OTA 1 with a noiseless DC feedback element, with noise gain, folded thermal
       term and kT/C of both phases added in the post script. The leakage term is printed on
       its own line.
     - noise at 70 C at every corner
   * - R4
     - Phase margin checked with phi2 held only. With phi1 held the feedback factor rises from
       0.35 to about 0.6, which leaves 36 to 38 degrees.
     - costs an iteration
     - loop_ota holds each phase in turn, with phi1 loaded by integ2 and ffsum, and prints
       every margin.
     - pm_dm and pm_cm at 0 C and 70 C at every corner
   * - R5
     - Plain sums leave an end residue of up to 4 eu, so one exchange with N = 64 estimates
       0.06 to 0.09 eu of spurious error.
     - blocks function_tt
     - Every accumulation and every mean-code measurement is weighted by a triangle, which
       leaves 16/N^2.
     - startup_cal, dc, and the tests of the weighted mean
   * - R6
     - CI time rested on an unmeasured cost per simulated cycle.
     - endangers CI
     - One dc bench shares its runs between rows, and the cost per cycle is measured by
       ``make speed`` and recorded.
     - ``make speed``, doc/design_notes.md
   * - R7
     - Flicker noise of 10 um folding sinks in OTA 1 adds 62 uV.
     - blocks noise
     - Folding sinks 40 um long or degenerated, and the CMFB acts through small devices of its
       own.
     - noise
   * - R8
     - netgen merges parallel MIM capacitors, so a half unit wired to a neighbour's switch
       could pass LVS as a value change.
     - minor
     - The schematic draws two half-unit instances per element and side, as the layout will.
     - dac schematic and layout, LVS of dac and its planted fault dac_swapped_half
   * - S1
     - At tt with no mismatch the correct estimate is about 0, so a calibration that does
       nothing or has the wrong sign still passes function_tt.
     - blocks the only transistor run of the calibration
     - The startup_cal bench makes element 0 about 10% larger with a kit capacitor. The rows
       cal_estimate (estimate within 0.01 eu of the built-in error) and cal_fail (low) are
       added to the project's configuration.
     - startup_cal (cal_estimate, cal_fail, function_tt)
   * - S2
     - Parasitic capacitance at the summing node of ffsum attenuates Y/4 while the ladder is
       set for Y/4, which raises the in-band quantization noise by up to 3.7 dB without
       failing any row.
     - endangers sndr
     - Each comparator has its own preamplifier, so that latch kickback no longer collapses
       the node, and the ladder is scaled for the summing gain that the node really has
       (0.80). The quantizer bench measures the seven trip points of the transistor quantizer
       at every corner. The model must take those trip points, and is not built yet.
     - quantizer_trip in 20 mismatch samples at every corner, with the spread of each trip
       point (trip0_sigma to trip6_sigma); model_sndr is not built yet
   * - S3
     - The logic waits only 16 cycles after reset before its first accumulation, while the
       modulator may need up to 32 cycles to start, so a slow part can raise cal_fail.
     - endangers calibration at ss
     - The first accumulation waits 64 cycles after reset or cal_start, later ones 16.
     - the logic's test (finish cycle count); startup_cal
   * - S4
     - CAL_SHORT grounded only the DAC's bottom plates, so the live input still reached the
       quantizer through ffsum.
     - blocks calibration with a moving input
     - CAL_SHORT also puts the U capacitors of ffsum on VCM in phi1. startup_cal steps the
       input during both accumulations.
     - startup_cal
   * - S5
     - The rotation pointer advanced on the edge that registers COMP, so element drives could
       change while phi2 still holds the elements on the summing node.
     - endangers the rotation's averaging
     - COMP is registered on the clock edge that ends phi2, and the pointer and element
       mapping change only on the edge that ends phi1, before phi2 rises.
     - the logic's test
   * - S6
     - The settling bench applied a step of two element units, while in use the first
       integrator sees steps of up to four.
     - blocks settling
     - The settling bench applies four element units in each direction and reports the slower.
     - settling
   * - C1
     - A simulated cycle of the whole modulator cost 5.4 CPU s against a budget of 1, so CI took
       about 90 minutes on 8 cores and a slower machine of the same kind ran past its limits.
       Every XSPICE device had set trtol to 1 for the whole circuit.
     - endangers CI, blocks a 2-core machine
     - Partly met. Three attempts to loosen the step control alone let the comparators' latches
       settle in the wrong state or cost as much as the first deck. Hold capacitors with trtol 7
       came next, and bypass was dropped twice because the common-mode loops wander with it. The
       comparators now hold their decisions as charge and the logic runs as gates, and xmu,
       bypass and abstol were tried again on them without gain worth a moved figure. Whole runs
       cost 3.5 to 3.6 CPU s a cycle with two or three on the machine, and ``make speed``, whose
       window is mostly the start-up, reads 1.6 times faster than the first deck. The clean-clone
       CI run took 36 minutes and 13,322 CPU s on 8 cores (design notes, CI time).
     - ``make speed`` (beside the deck before the change), ``make solver-study``, the stage
       times that .ci/run prints
   * - C2
     - The sampled kT/C term counted the seven active elements only, while the parked
       element's half units share the top plate and its switch.
     - low
     - The noise post script uses the whole top-plate capacitance that the bench measures.
     - noise, and the test of the kT/C formula
   * - C3
     - Bubbled thermometer codes in steady state at tt and ss in the dc runs, with two or more
       comparators wrong at once.
     - high
     - The cause is the solver's: a latch of two cross-coupled gates has two solutions across a
       long step, and with trtol 7 the truncation-error test accepts a flip of any size in one
       step, so hold capacitors of 55 and 20 fF cut the rate to about one sample in 800 cycles
       without ending it. Each comparator now holds its decision as charge on a node that is
       driven only while the StrongARM is decided (hvt pull-ups of 0.5 um length, about 55 fF),
       which has one solution in every step (design notes, charge-held comparator outputs).
     - thermometer_dc at -0.5, 0 and +0.5 FS at every corner, thermometer_sine
   * - C4
     - The whole-modulator decks relaxed reltol, vntol and abstol with no recorded effect on the
       rows' figures.
     - medium
     - Every setting that differs from the kit's default is put back in turn on the same dc
       window at tt, and the moves of mean code, start-up and integrator swings are recorded
       against a tenth of each row's margin.
     - ``make solver-study``, doc/design_notes.md
   * - C5
     - The eight schematics were grids of devices joined only by labels.
     - style
     - The schematics changed since (dac, dacdrv, cmfb, strongarm, ladder, bias, ota) are drawn
       with wires, signal left to right and supplies at top and bottom. ffsum and clkgen are
       redrawn when they next change.
     - reading the schematics
   * - C6
     - In a dc run at tt and 0 FS the logic never raised the P drive of element 3 after
       comparators 3 and 4 rose 1.2 ns apart, so the element stayed on N for 15 cycles and the
       mean code moved by 0.21 eu.
     - high
     - d_cosim loses an output that it sends during a timestep that ngspice later rejects, and
       no delay of its outputs ended the loss. The logic now runs as its Yosys gate netlist in
       native XSPICE models, whose state ngspice backs up on every rejected step, and no deck
       uses d_cosim. Every dc, sine and startup_cal run counts the samples whose element drive
       breaks the logic's mapping.
     - drive_errors_dc, drive_errors_sine and drive_errors_cal at every corner and input where
       their benches run; the gate netlists against the RTL in make test
   * - C7
     - On the extracted DAC the first integrator's supply rejection from VSS at 1 kHz is about
       56 dB at ff against 71 to 78 dB on the schematic DAC, and psrr_1k misses (54.3 dB in the
       worst of 60 samples).
     - blocks psrr_1k
     - Both rows beside the dummies held the P side, so its top plate carried 3.46 fF more to
       VSS than the N side's. The sides now alternate by row and the dummy ring is tied to VSS
       at both lower corners, which leaves 0.13 fF, and the worst of 60 samples is 67.0 dB.
     - psrr at every corner with 20 samples, on the extracted array
   * - C8
     - At the crossed corner of fast PMOS, slow NMOS, 1.9 V and 70 C the first integrator's
       output common mode settles 23 to 24 mV below VCM, so start-up never comes within 20 mV
       and the dc deck gives no figure there (10 to 15 mV below VCM at the locked ff corner).
     - blocks startup at a crossed corner
     - The switched-capacitor CMFB holds the output common mode's offset equal to that of its
       control node from VBN1, so VBN1 and VBN2 now come from replicas of one OTA side, with
       CMFB devices of the folding sinks' geometry. The dc deck there starts in 22 cycles.
     - dc at the crossed corners (doc/crossed_corners.md), outside CI
   * - D1
     - A code of 0 was to be counted and tolerated, but the DAC follows the wrong level too, so
       one such code moves the 64-cycle estimate by up to 0.023 eu. With the extracted run's
       0.0094 eu already low, 52 of 126 single-upset positions miss cal_estimate with cal_fail
       low.
     - endangers cal_estimate
     - On a code of 0 the logic discards the pair of accumulations in progress and starts it
       again after its wait, and raises cal_fail only after three restarts of one element. The
       start-up run leaves room for one restart.
     - the logic's test (one code of 0 in each accumulation restarts the pair and the estimate
       stays within 0.01 eu of the error built in, and four in a row on one element raise
       cal_fail), startup_cal (cal_estimate, cal_fail, function_tt)
   * - D2
     - Whole runs cost 6.9 CPU s a cycle under load (25,326 CPU s over 3,656 cycles in the last
       clean-clone run), and the solver levers left reach about 3.4 CPU s a cycle at best, so
       the planned runs need about 19,100 CPU s, 40 minutes on 8 cores and 159 on 2.
     - endangers CI on 2 cores
     - Only mean_code needs 256 cycles, at +0.5 FS, so the dc runs at -0.5 and 0 FS use a
       64-cycle triangle window after their settling (residue 0.004 eu against the 0.035 eu of
       model_agreement). That removes about 1,150 cycles and leaves about 15,000 CPU s, 32
       minutes on 8 cores. The 2-core time is recorded and aimed at, not promised.
     - the clean-clone CI time with its summed CPU time in the README, ``make speed``
   * - D3
     - The charge hold was sized at ff, but the pfet is the fast device of the fs model. A
       pfet_01v8_hvt pull-up of 0.42/0.15 um leaks 0.90 nA at 1.9 V and 70 C, so a low q on 55
       fF droops about 128 mV in one period, against 1 mV at L = 0.5 um.
     - minor
     - hvt pull-ups of at least 0.5 um length, the 55 fF kept, and the droop checked at fs and
       sf, 1.9 V, 70 C as well as ff.
     - the quantizer bench at the crossed corners (``make crossed``), with the hold nodes read
       over a whole period
   * - D4
     - function_tt, met in the first circuit's CI, stands in signoff/pending with cal_estimate
       and cal_fail since a clean-clone run raised cal_fail, where the specification makes a row
       once met fail CI when it is missed.
     - process
     - The three rows are met again in the clean-clone CI run of commit d95dee7 and are off
       the pending list, so a miss now fails CI.
     - startup_cal in CI, with function_tt, cal_estimate and cal_fail off the pending list
   * - D5
     - The design notes ran to 1,261 lines, most of them the history of the solver work, and
       five of the nine schematics were still devices joined by labels.
     - style
     - The design notes keep each failure with its cause, fix and run, and one line for each
       dropped attempt, and leave the history to git. The schematics that this work touches
       (strongarm, ladder, bias, ota) are drawn with wires.
     - reading them
