====================
cricyc design review
====================

The plan was reviewed before any design work by reading only, against the
specification and its locked limits, in three parts: ordinary operation,
limits and mode changes, and the budgets. A second reading of the plan
brought five more cases (S1 to S5). Each finding is kept below with its
failing case, its severity, the fix or the reason for none, and the bench or
run that covers it, with its result in this landing. Results come from the
signoff run of the CI check on 2026-12-20, on the schematic, unless a row
says otherwise (a block run is a designer's own deck outside sign-off). Rows that need the real-number model, the FSM benches
or the drawn core stand in signoff/pending until those parts exist.

1 Findings of the plan review
=============================

The findings of the first review are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R1
     - Unity-feedback steps 1 and 6 miss 45 degrees with a 12 MHz OTA and
       5 kohm switches.
     - serious
     - The OTA switches in 1.6 pF of extra Miller capacitance per side (group
       CX) in steps 1 and 6, with a 16 kohm nulling resistor, and the loop
       switches are 1.86 kohm at their worst point at ss_cold.
     - unity_loop, steps 1 and 6 at every corner: 95.6, 97.1 and 107.8 degrees at tt, ss_cold and ff_hot (step 1 the worse).
   * - R2
     - Rounding (1024 + S)/2 loses code 0 or makes codes alternately 1.5 and
       0.5 LSB wide.
     - serious
     - code = (1024 + S) >> 1 in 11 bits in the FSM.
     - conv2 and conv4 compare each code with the ideal floor(1024 vin +
       512.25): conv2 within 1 LSB at tt and 2 LSB at ff_hot (its ss_cold run stopped, see signoff/pending), conv4 within 1 LSB at tt.. An Icarus run of the FSM around an ideal residue
       loop gave 0 errors in 310 conversions from -0.52 to +0.52 V (a dev
       run; the self-checking FSM bench is not built yet).
   * - R3
     - .op and .ac have no valid operating point with a switched-capacitor
       CMFB.
     - serious
     - The loop benches run the clocked circuit, hold the step and inject
       eight tones through Tian's voltage and current probes at the split
       (tools/loopgain.py), and ota_ac takes the gain from two held states.
       Every bench starts from 0 V with a supply ramp.
     - ota_ac, hold_loop, unity_loop and cmfb_loop print the output common
       mode at which they measured: 0.595 to 0.622 V. ota_ac gave 94.3, 96.7 and 87.6 dB at tt, ss_cold and ff_hot.
   * - R4
     - Unordered openings freeze signal-dependent charge at the 5 to 6 and
       6 to 7 edges.
     - serious
     - phasegen opens A, B, CDY, C2Y, NRM, CRS and CDX 4 ns after the edge and
       every other group at it, and only changing switches move.
     - offset at D = -1, 0 and +1, and conv4 inputs either side of +Vref/4:
       the offset at D = +1 and -1 is about +1.1 and -1.1 LSB at tt (means of +1.08 and -1.16 LSB over 21 mismatch runs), and conv4 converted +0.1245 and +0.1255 V to exactly 639 and 640.
   * - R5
     - The noise budget left out the sampled OTA noise, so the 59 dB stretch
       was lost.
     - serious for the stretch row
     - Cc 0.8 pF and about 2 uA per input device (gm1 about 60 uS).
     - model with the .noise estimate of tools/noise.py (doc/design_notes.rst
       7.8, commit d425228): 376, 314 and 490 uV rms referred to the input at
       tt, ss_cold and ff_hot, most of it sampled OTA noise, and SNDR 57.1,
       58.2 and 55.5 dB, so the stretch is lost and sndr misses at ff_hot
       (signoff/pending).
   * - R6
     - Half of one residue understates the input-referred offset.
     - minor
     - The offset bench reports y7 - y2 (+ D Vref).
     - offset: y7 - y2 at D = 0 has a mean of -0.03 LSB and a sigma of 0.20 LSB over the 21 mismatch runs that went through, 0.64 LSB at 3 sigma against 2 LSB. 9 of the 30 runs stopped, so the row stands in signoff/pending.
   * - R7
     - The phase-driver budget counted too few edges.
     - minor
     - Budget recounted at about 1,300 edges.
     - phasegen draws 2.40 uW in one conversion at tt with its gate loads
       (block run). power: the run stopped at 14 us, so there is no total yet (signoff/pending).
   * - R8
     - The power bench is the longest run.
     - minor
     - One conversion is timed and the power bench has its own time limit.
     - README, section 4: one conversion takes about 12 CPU minutes, and the power run would take about 43 (it covered 14 us in 12.6 minutes before it stopped).
   * - R9
     - Switches sized at vcm are not sized at their worst point.
     - minor
     - Each switch was swept across its own range at ss_cold. The worst
       point is 0.60 to 0.61 V there (both devices near threshold), not
       0.68 to 0.70 V as at tt.
     - Switch sweep (block run): loop switches 1.86 kohm, vcm switches
       4.65 kohm, reference switches 3.96 kohm at ss_cold. settle and
       hold_loop at ss_cold: 245.6 ns and 78.0 degrees at ss_cold.
   * - open
     - The input pair's headroom at ss_cold, 1.14 V, was not assessed.
     - risk
     - An NMOS pair in weak inversion.
     - First DC sweep at ss_cold (doc/design_notes.rst 1.7): the pair's Vgs is 0.280 V,
       every signal device at least 68 mV beyond saturation.

2 Cases of the second reading
=============================

The cases of the second reading are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - S1
     - One 1 uA bias feeding three diode inputs gives the OTA a third of its
       current in the macro, while the block benches give it all.
     - serious
     - ibias is an input of the OTA alone. The OTA mirrors it to icmp1 and
       icmp2, which feed the comparators, and to the CMFB reference, so every
       bench that holds the core biases it through the same path.
     - conv2, conv4 and settle print the bias diode voltage (ibias_v):
       0.2710 V in conv2 and conv4 at tt, 0.1925 V in conv2 and settle at ff_hot (settle at tt stopped; settle at ss_cold gave 0.3462 V), so the amplifier sees the same bias in the macro as on its own.
   * - S2
     - .noise linearises about an operating point that a switched-capacitor
       CMFB does not have, so the noise behind the SNDR row can read low.
     - serious
     - The rule for the model's noise runs: each .noise deck gives the CMFB
       and summing nodes DC paths through large noiseless bench elements
       and fails unless its node voltages and device currents match the
       settled transient.
     - tools/noise.py: every .noise deck fails unless its gate pairs match
       the step's enables, y, X and cmc lie within 2 mV of the settled
       transient and the tail current within 5%; all four steps passed at
       the three corners (commit d425228).
   * - S3
     - B opens with CDCM at the 4 to 5 and 8 to 5 edges and disturbs the
       voltage that CD stores.
     - serious
     - B is in the late group of phasegen, 4 ns after CDCM.
     - offset at three decisions: D = -1, 0 and +1 gave the offsets listed under R4 and R6.. The model's residue error over
       x is not built yet.
   * - S4
     - Hold phase margin is measured only in step 7, without the 1 pF CD load
       of steps 4 and 8.
     - serious
     - hold_loop probes step 7 and step 8 and reports the lower margin. The
       nulling resistor was sized for step 8.
     - hold_loop: step 8 is the worse, at 75.1, 78.0 and 84.1 degrees against 85.5, 88.9 and 93.6 in step 7 (tt, ss_cold, ff_hot).
   * - S5
     - No bench measures the comparator thresholds, and the model leaves them
       out.
     - serious
     - cmp_threshold searches both thresholds in every run, and the
       project's own row comparator_threshold holds the worse one to
       +-60 mV at 3 sigma over 30 fixed-seed samples.
     - cmp_threshold: 29 of 30 mismatch runs give a mean of 1.2 mV and a sigma of 8.2 mV, 25.8 mV at 3 sigma against 60 mV; one run stopped, so the row stands in signoff/pending. The model's thresholds are not built yet.

3 Findings of the netlist review
================================

A review of the first-cut netlists and benches found the cases below. Each
is kept with its failing case, its severity, the fix and the run that
covers it. Results come from `make check` on commit 694d890
(2026-12-21, schematic) unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - F1
     - 71 dB of OTA gain at a feedback factor near 0.38 gives a residue
       gain error of about 2.5e-3 a cycle, about 0.56 LSB of DNL.
     - high
     - The input pair is cascoded, with the cascode gate referred to the
       common source, so the first stage gains about 25 dB. A new residue
       bench fits y = (1 + g)(2x - D Vref) + o_D over seven held cycles with
       D = -1, 0 and +1, and the project's own row residue_gain holds g to
       0.1% at every corner.
     - ota_ac: 94.3, 96.7 and 87.6 dB at tt, ss_cold and ff_hot. residue: -0.080%, -0.047% and -0.118% at tt, ss_cold and ff_hot, so ff_hot still misses. The rest of the error is not gain but the charge of the X, CDX and crossbar switches at their openings (doc/design_notes.rst 1.9), open in signoff/pending after three recorded attempts. The first-cut netlist gave -0.181% at tt.
   * - F2
     - settle held step 2 with the comparators in reset and took its final
       value from the same step, so an open loop would pass.
     - high
     - settle holds step 7 after a real step 6 with D = +1 (x = +20 mV) and
       D = -1 (x = -20 mV), about 0.48 V of residue step, with both
       comparators attached. A final value more than 1 mV from 2x - D Vref,
       or a step that never leaves a 10 mV band, fails the run.
     - settle: 208.5, 231.9 and 221.9 ns at tt, ss_cold and ff_hot, final values 0.005 to 0.46 mV from 2x - D Vref. The first-cut OTA ended 1.01 mV off and failed this check.
   * - F3
     - The offset row sees x = 0 and D = 0 only.
     - medium
     - The residue bench covers D = +1 and -1 away from x = 0 at every
       corner, and the conversion benches print all ten decisions of every
       conversion.
     - residue: offsets at D = -1, 0 and +1 of 0.09 LSB or less at every corner. conv2 and conv4 print all ten decisions of every conversion; conv4 converted -0.4900, +0.1245, +0.1255 and +0.3000 V to exactly the ideal codes.
   * - F4
     - The CMFB margin is read in step 7 only, while steps 1 and 6 couple
       the output common mode back at about 1 and 0.6.
     - medium
     - cmfb_loop holds steps 7, 6 and 1 one after the other and prints the
       worst. Each step gets its own gated tones, placed so that no tone
       falls on another's clock image in the switched-capacitor CM loop
       (doc/design_notes.rst 5.5).
     - cmfb_loop: 70.1, 71.9 and 71.2 degrees at tt, ss_cold and ff_hot, each in step 7; steps 1 and 6 read 75 to 83 degrees.
   * - F5
     - vcm, vrefp and vrefn came through 50 ohm into a few fF.
     - medium
     - scnet carries 2 pF of kit MIM on each of the three references, and
       the benches feed them through 500 ohm, a reference buffer's output
       resistance. settle prints the droop in the D = +1 transfer step and
       the error left at its end.
     - settle: droop of 27.6, 17.4 and 37.9 mV at tt, ss_cold and ff_hot in the D = +1 transfer step, 0.1 uV or less left at its end.
   * - F6
     - One conversion took 12 CPU minutes and make check 68 minutes on 8
       cores.
     - medium
     - Phase driver with 297 instead of 436 MOS, 0.2 us supply ramp, 0.5 ns
       comb, reltol 3e-4, xtrtol 7 in XSPICE decks, shorter held plans,
       both comparator thresholds in one search, and the power run split
       into an analog and a logic run (doc/design_notes.rst 5).
     - The phase driver's delay stages lost their regenerative loop (doc/design_notes.rst 3.7), the 0.5 ns comb with a ramp comb replaced the 1 ns comb, and a 100 MHz tone replaced the ramp comb of every bench but startup (5.1). Every ngspice run of the .ci/run of commit b497399 finished, against 17 of 56 stopped before, and 1 of 60 whole offset runs stopped in the last census (5.2). That check took 29,586 CPU s (493 CPU minutes), over 180 (README section 4). Open in signoff/pending (run_stops, check_cpu, power).
   * - F7
     - The comparator bias diodes drew 1 uA each at all times.
     - low
     - The diode sits on the comparator's own enable switches, so it draws
       only while phr or phc is closed.
     - Comparator idle current 1.3 nA at tt and 20.6 nA at ff_hot instead of 1 uA (block runs). cmp_threshold: 23.5 mV at 3 sigma over 30 of 30 samples (limit 60). power: the analog run gave 25.75 uW at tt and the logic run 1.947 uW, but the logic run read code 817 against 819, so the row has no total yet (.ci/run of commit b497399, signoff/pending).
   * - F8
     - startup read the output common mode at one point.
     - low
     - startup converts vin = +0.3 V after the ramp and takes the largest
       common-mode error at the end of every period of the conversion from
       10 us after the ramp, and a code more than 2 LSB from the ideal one
       fails the run.
     - startup: 4.6, 10.5 and 4.6 mV at tt, ss_cold and ff_hot from 10 us after the ramp, code 819 against 819 at every corner. The planted CMFB sign error gave code 512 and 600 mV at every corner, and signoff counts it as caught.

4 Findings of the review of the landed design
=============================================

The design landed at commit b473673 was read and partly run again against
the specification, in three parts: the netlists and benches, the model and
the logic, and the CPU time of the check. Its findings G1, G3, G6, G7, G8 and
G9, and the model's part of G2, are kept below with the fix and the run
that covers each. The circuit's part of G2, G4 and G5 (the output stage's
bias and one opening out of order) belong to the drawn core and are not
built yet. Results come from the run named in each row,
on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - G1
     - With the CMFB sign error planted, both outputs of the offset bench
       collapsed to about 30 uV, and y7 - y2 read 0.015 and 0.050 LSB,
       better than the working circuit.
     - high
     - The offset bench runs one more cycle at D = +1 and fails unless the
       output common mode at both read points is within 50 mV of vcm and
       that cycle ends within 5 mV of 2 y7 - Vref (doc/design_notes.rst
       5.12, 5.14).
     - offset with tests/faults/cmfb_sign.patch at tt: common mode 600 mV
       off, the check cycle 500 mV off, vos_lsb = 1000, so the row fails.
       The 30 samples of the check gave 0.56 LSB at 3 sigma, as before,
       with the common mode within 20.8 mV of vcm and the check cycle
       within 0.45 mV of 2 y7 - Vref (.ci/run of commit 5c12e39).
   * - G2
     - The seven-cycle residue fit left 0.19 mV at tt, and the model's DNL
       followed its one gain error and no error that depends on the level.
     - medium
     - benches/model_residue.sp holds three cycles for each decision at
       levels from -0.42 to +0.41 V. The model takes a gain error, an offset
       for each decision and a saturating step in the transfer step's
       output, and the project row residue_fit fails when that fit leaves
       more than 0.1 LSB (doc/design_notes.rst 7.4, 7.5, 7.7). The circuit's cause is not
       fixed.
     - model at tt, ss_cold and ff_hot: the level fit leaves 15, 7 and 70 uV
       against 180, 118 and 95 uV for one gain error, and dnl_lsb is 0.188,
       0.159 and 0.319 (signoff sim of the deck of commit c465dda).
   * - G3
     - Step 6, which C1 samples at the 6 to 7 edge, rested on no row, and
       at ss_cold it was still 0.65 to 0.79 mV off at its falling clock
       edge. Steps 5 and 8 had no row either.
     - medium
     - settle repeats each of its two cycles three times with step 5, 6
       or 8 held four periods longer, reads each step at the edge that
       ends it in the short and the held copy, and the project rows
       transfer_settling, restore_settling and store_settling hold the
       differences to 0.25 mV. The run prints no such figure when a held
       copy saw another input or decision (doc/design_notes.rst 5.19).
     - settle at tt, ss_cold and ff_hot on commit a7c28b0: step 5 0.136,
       0.141 and 0.090 mV, step 6 0.032, 0.017 and 0.038 mV, step 8 0.192,
       0.188 and 0.138 mV, all met (`signoff sim`, schematic).
   * - G6
     - The power bench's logic run read code 817 against 819 without
       stopping: a flop fell between clock edges in one long step while a
       replayed comparator edge ramped.
     - medium
     - The logic run bounds its step over every replayed comparator edge
       with corners 0.25 ns before, at and after its middle, as over the
       clock edges. tools/power.py compares the logic run's 19 enables in
       every period, the reference enables of the nine transfers and the
       code with the analog run's, and fails on any difference
       (doc/design_notes.rst 5.8, 5.9).
     - power at tt: 27.69 uW against 60 (stretch 35), code 819 in both
       runs (.ci/run of commit 5c12e39). On the same recorded trace the old
       logic deck stopped on the replayed D10 edge at 39.20 us, and the
       new one finished with code 819 and every enable equal.
   * - G7
     - The residue written with (1 - 2g), the D = +1 and -1 offsets swapped
       and a threshold scaled by 1e-2 all passed the model's tests.
     - medium
     - The model tests compare every code of about 240 inputs with a Python
       conversion at nonzero gain errors of each sign, unequal offsets, a
       level step and measured thresholds, and test the mapping of block
       figures to model parameters. tests/test_mutations.py applies the
       three bugs of tests/mutations/ to copies (doc/design_notes.rst 7.6).
     - make test at commit 40c7a53: all three mutations caught.
   * - G8
     - fsm_check converted 1,217 inputs with no failure when C1CM and CDX
       were removed from the restore step, because the model ignores them.
     - low to medium
     - fsm_check compares all 19 enables with its own step table in every
       period of every conversion, and tests/faults/fsm_restore.patch
       plants that slip (doc/design_notes.rst 6.2).
     - fsm_check: 0 failures over 1,217 inputs and 60,850 periods.
       fsm_restore gives 21,906 failures and fsm_weight 928, and signoff
       counts both as caught (.ci/run of commit 5c12e39).
   * - G9
     - The check repeated work: conv2 twice at every corner, the loop
       benches' history twice, startup 52.5 periods for a figure read
       after 18.5.
     - medium, for CI time
     - conv2 also runs the model and prints code_diff_lsb, and the agree
       bench is gone. The loop benches read their voltage and current
       windows in one transient. startup ends after D2. KLU in every
       transient deck. Four sampling periods in the offset bench and a
       1 ns comb were tried and rejected (doc/design_notes.rst 5.10 to
       5.14). The held-step benches take the phase driver's gate lines
       as timed sources, checked against the driver by the gate_timing
       row, with the RZ lines since 5.22; the power decks select Sparse;
       the model is built with Verilator; the threshold search drops its
       window trials (5.16, 5.17, 5.20 to 5.22). The residue deck on
       timed lines was rejected (5.18).
     - make check took 9,215 CPU s (154 CPU minutes) on 8 cores of one
       AMD EPYC machine in the .ci/run of commit 8503391, but the same
       decks took about twice as long on the machine of this kind that
       made the earlier runs, where a check of commit d5ea935 took
       15,930 CPU s, so check_cpu stays in signoff/pending. Before that,
       make check took 21,373 CPU s (356 CPU minutes) on that slower
       machine in the .ci/run of commit 5c12e39. Side by side on
       that machine: startup 504 to 230 CPU s at tt, the three loop
       benches 3,321 to 2,529 CPU s over the corners, settle 9% less with
       KLU, and conv2's second transistor conversion at each corner gone.
       The loop margins moved by at most 0.28 degrees in hold_loop, but by
       up to 2.0 degrees in step 1 of unity_loop and 1.1 degrees in step 7
       of cmfb_loop, where the old benches read the loop before it had
       settled from power-up (doc/design_notes.rst 5.15).
   * - G10
     - The documents of commit a2c8007 gave the drawn core's residue gain,
       DNL and near-full-scale conversion as not run, and never named the
       time-step limiter.
     - medium
     - Written as failing, with the limiter in datasheet section 4.
     - signoff/pending, core_layout.
