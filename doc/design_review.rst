Design review
=============

The plan was reviewed before design work by reading and hand calculation, and again
later by reading the plan and the specification. The change of the rail from a held
voltage to a held current (S1) was reviewed in the same way before it was built,
from the requirements and the changed plan alone, with hand calculation and single-
and two-device runs of the kit's models; its findings are G1 to G6. The input
divider (S2, S3) was reviewed once built, by one reviewer with no part in it, who
read the netlists and ran the held filter deck at the three corners and over 24
mismatch samples; its findings are I1 to I7. The table keeps each finding that
held, its severity, the fix and the bench or run that covers it. Findings from the
first simulations of the circuit are added with the same layout. A covering bench
that is not written yet is named as such, and its item stands in the pending list
(signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - In settle the replica's common-mode inverters fight the reset taps, so the
       reset lands near -330 mV and the replica draws about 480 nA; with the OTA
       disconnected a 13 MOhm tap reaches only -182 mV in 10 cycles.
     - fatal
     - The output chopper has an open state, the OTA outputs are shorted in settle,
       and the capacitor is charged from taps of 3 MOhm or less.
     - replica_ramp bench (reset level at cycle 10, vcore current in settle)
   * - DR2
     - The -200 mV reset is a large signal for weak-inversion inverters, so the ramp
       reaches zero early by an amount that depends on the rail.
     - fatal
     - The replica has its own common-mode inverters at 1/8 of the input gm, and
       every corner calibrates at 0.40 V or more. The replica error is taken from
       a transient ramp at each corner.
     - make replica; cutoff row at every corner. The replica bench (schematic,
       ideal rail) balances within 0.1% of its target at tt_27C and ss_0C and
       4.6% low at ff_70C; a halved reset and step brought ff_70C within 0.8%,
       a departure from the specification that was not made.
   * - DR3
     - The rail for a fixed Gm spans about 0.3 V between ss_0C and ff_70C; at 0.2 V
       and 70 C the OTA gain falls to 12 to 33.
     - fatal
     - The unit inverters are sized so that ff_70C calibrates at 0.411 V (CI run,
       schematic; the rail sweep asks 0.405 V), and the
       DAC window was 0.40 to 0.70 V (a departure from the specification's
       0.2 to 0.5 V). Since S1 the code sets a current, and the rail that each
       corner calibrates to (0.44 to 0.68 V) follows from it; the README gives
       the code range in place of the window.
     - make ota-sweep; cutoff row at every corner
   * - DR4
     - A five-transistor OTA cannot swing the PMOS pass gate over the load range
       from code 0 to code 127.
     - fatal
     - The OTA drives an nMOS whose current a pMOS mirror copies onto the pass
       device, so the pass gate is referred to vdd.
     - regulator_pm row at codes 0 and 127; make regulator-dc
   * - DR5
     - At ss_0C and code 0 the core draws about 1 nA, and the loop has no phase
       margin.
     - fatal
     - A constant bleed of about 50 nA through the feedback divider.
     - regulator_pm row
   * - DR6
     - Core-domain switches driven from vcore-level logic pass less than the
       integrating current.
     - serious
     - Every core-domain switch is an nMOS or transmission gate driven 0 to vdd by
       a kit buffer (sg13g2_buf_1) on vdd; the logic gives both polarities.
     - replica_ramp bench; typ run
   * - DR7
     - The replica's common-mode inverter mismatch is not chopped and moves the
       cutoff by about 3% sigma at half size.
     - serious
     - Common-mode inverters at 1/8 of the input gm on a larger area, and a budget
       line of 1% sigma.
     - cutoff_mismatch row; make replica with 8 seeds
   * - DR8
     - Whole-circuit runs with the clock left running through a 60 ms tone cost
       15 to 75 CPU-minutes each.
     - serious
     - The calibration transient stops at done; ac, noise and a 1.5-period tone run
       in a second deck at the code found, with the logic's outputs held.
     - cpu_s printed by the filter bench; CI wall time in the README
   * - DR9
     - Gate tunnelling of the thin-oxide devices loads every ladder node. With the
       first unit (nMOS 2 x 0.5/200, common-mode inverters of the same unit in
       series) one FDDTA node drew 29 nS per side at ff_70C against a Gm of
       108 nS.
     - fatal
     - The input nMOS is 0.3 um wide and the common-mode inverters are of
       minimum-width devices, which brings the node loss to 13 nS at ff_70C and
       3.4 nS at tt_27C. The rest still costs gain and cutoff at ff_70C, so the
       gain25 and cutoff rows at ff_70C carry this finding.
     - ladder_ac bench; main and cutoff rows at ff_70C
   * - R1
     - A code held after calibration at 27 C leaves the rail too high at 37 C; the
       case expected the cutoff to rise by about 4% a kelvin. Measured with the code
       held, the cutoff rises by about 0.6% a kelvin: 249.9 Hz at 27 C to 264.7 Hz
       at 37 C (code 74), and 241.2 to 255.1 Hz from 70 C to 80 C (code 15), filter
       bench in the CI run, FDDTA extracted. The case as stated does not hold.
     - serious
     - None: the regulator's target does not track the inverters' thresholds. The
       centred cutoff stays in its band over 10 K.
     - cutoff_37C row (the filter bench's response 10 K above the corner)
   * - R2
     - A first trial that starts while the rail is still rising keeps a wrong bit.
     - serious
     - The logic waits 64 cycles in settle after reset is released, so done rises
       591 clock edges (about 18.0 ms) after release.
     - cal_logic bench; the typ run starts from a supply ramp and releases reset as
       soon as the supply is valid (done at 18.03 ms at tt_27C)
   * - L1
     - In every settle phase the replica's gates took their common mode from
       vcm_ref, one unit inverter that had to charge the two 20 pF coupling
       capacitors. At ss_0C its time constant was about 1.2 ms against a 305 us
       settle, so trial 2 sampled the gates 27.6 mV low and the search ended at
       code 95 (141 Hz).
     - fatal
     - The replica has its own common-mode source, vcm_cal: 32 fingers of the
       unit inverter, powered while the calibration runs and handing the gates to
       vcm after done (see the replica common-mode source note).
     - trial_cm row (the filter bench's worst difference over the seven trials
       between the gates' common mode at the end of settle and the settled vcm,
       0.5 mV at most); vcm_cal_step bench
   * - L2
     - Replica and ladder did not track at typical (code 72 to 73 where the ladder
       needed about 65).
     - serious
     - After L1 and L10 the whole circuit calibrates within a code or two of the
       ladder's own 250 Hz rail at each corner (ladder_ac against the code found,
       README), with the replica's capacitor set to 19.62 pF.
     - cutoff and cutoff_mismatch rows
   * - L3
     - Noise 60.3 uVrms at tt_27C and 83.5 at ff_70C.
     - serious
     - Every unit inverter is twice as wide and every node capacitor twice as
       large, which halves the noise power at the same cutoff and halves the gate
       tunnelling per unit of Gm.
     - noise row, schematic (filter bench) and extracted (ladder_noise in the
       FDDTA's configuration)
   * - L4
     - Gain at 25 Hz of -9.32 dB at ff_70C from gate tunnelling and output
       conductance on the ladder nodes.
     - serious
     - The doubled unit raises Gm/Go at ff_70C from about 20 to 40 (ota_sweep),
       since a gate narrower than about 0.5 um tunnels in proportion to its length
       only.
     - main row at ff_70C; ladder_ac bench
   * - L5
     - Start-up took 2.26 ms at ss_0C, because the replica's coupling
       capacitors loaded vcm while reset held the replica in settle.
     - serious
     - The replica no longer loads vcm (L1).
     - startup row
   * - L6
     - A mismatch sample stopped with 'timestep too small' in its calibration,
       and the calibration deck's looser tolerance was not shown to leave the code
       unchanged.
     - serious
     - At tt_27C the calibration at reltol 1e-4 (make cal-reltol, schematic with
       the FDDTA extracted, 2,683 CPU-seconds) found code 74 with the same
       common-mode errors to 1 uV as the filter bench's reltol 1e-3 run, then
       clocked from the pin. Once the logic was clocked from a digital source
       (L8), reltol 1e-3 with a truncation factor of 7 misread the ramp by about
       10 mV and ended at code 71, so the calibration now keeps the
       configuration's reltol 1e-4. At reltol 1e-5 (make cal-reltol, tt_27C,
       350 CPU-seconds) it found code 74 with the same trial errors to 1 uV.
       Whether a sample still stops is read from the cutoff_mismatch row of each
       CI run.
     - cutoff_mismatch row; make cal-reltol
   * - L7
     - The regulator's loop was judged with 13 unit OTAs as its load.
     - serious
     - The loop bench now loads vcore with the ladder, vcm_ref, vcm_cal and the
       replica, in the states before and after done, with the DAC as a source of
       its output resistance, and starts from nodesets of a settled transient
       (15 to 26 CPU-seconds a run). The worst margin is 51.4 degrees (ss_0C,
       code 0, after done, CI run of d11dd99), against 56.9 with the stand-in
       (see the regulator note).
     - regulator_pm row at codes 0 and 127; fault regulator_rc_on_mirror_diode
   * - L8
     - CI took 10,190 CPU-seconds; a 2-core machine would not finish in its
       limit.
     - serious
     - The DAC's end sections are built of double units (513 to 318 resistors)
       with nodesets that fix the first matrix ordering, the drift figure comes
       from the filter bench's own run, and .ci/run prints its CPU time. The
       calibrations clock the logic from a digital source after the pin's first
       four cycles (integration note), which took a filter bench run from about
       1,300 to 340 CPU-seconds in CI. The CI run of e4f901d took 4,576
       CPU-seconds and 764 s of wall time on 8 cores (d11dd99: 5,654 and 928 s),
       with the model, the flow and all four faults.
     - ci: CPU time line of .ci/run
   * - L9
     - The drift row missed only because the cutoff at 27 C was not centred.
     - minor
     - Centred by L1, L2 and L10.
     - cutoff_37C row (filter bench, 10 K above the corner with the code held)
   * - L10
     - The filter bench read the code on the edge on which the last bit changes,
       so it read 73 while the logic held 72.
     - serious
     - The calibration deck runs four cycles past done and the code is read three
       cycles after done from the saved record.
     - tests test_code_is_read_after_its_last_bit_lands and
       test_code_reading_fails_when_the_record_ends_early; the filter bench's
       record of the last trial
   * - L11
     - The held circuit's full-supply operating point failed at tt_27C and
       ss_0C, and ngspice's silent transient fallback left vcm at 0.168 V, so the
       ac response read +4.7 dB at 10 Hz and a 185 Hz cutoff.
     - serious
     - The measurement decks start from nodesets taken from the held circuit
       settled for 3 ms after a supply ramp, and a deck whose operating point
       falls back to a transient one fails.
     - filter bench (fails on a transient operating point)
   * - L12
     - When done switches off vcm_cal, the core rail seemed to fall by 6.3 mV at
       ss_0C, 2.8 mV at tt_27C and 0.3 mV at ff_70C (CI run of c8df241).
     - withdrawn
     - The rail found had been read three cycles after done, while done's own
       kick of the rail (+30 mV at tt_27C, back within 1 mV after about 100 us)
       was still decaying. The rail just before done against the measurement
       deck's rail differs by +0.4 mV at ss_0C (0.67935 and 0.67979 V, code 119
       both) and by one code step at tt_27C, where the last trial cleared bit 0.
       The low cutoff at ss_0C is the replica's tracking of the ladder there.
     - last_trial_rail_v and rail_v printed by the filter bench
   * - L13
     - The replica gates' common mode falls by up to 4.6 mV within 20 us after
       each settle phase ends, more after a larger code step (ss_0C, trial 2), so
       the ramp of that trial ran at a Gm up to 6 % low.
     - serious
     - Cause: a code step moves vcm_cal and the held gates by up to 46 mV at the
       start of settle, the coupling capacitors kick the far plates and so step_b
       (a 1.8 MOhm tap of a 40 MOhm string), and step_b was still 3.5 mV high at
       the end of settle; once the gates floated its relaxation took them down.
       The step string is now 10 MOhm (step_b 0.45 MOhm at tt), with the same
       tap voltages (see the replica note).
     - trial_cm_drift_mv, printed by the filter bench (the gates' common mode 40 us
       after settle ends against its value at the end, worst of the seven trials)
   * - L14
     - trial_cm missed at ss_0C: 0.504 mV in trial 2 against 0.5 mV (CI run of
       a10ff86).
     - minor
     - Two causes: the single-finger header of vcm_cal dropped 0.18 mV, and the
       step string's relaxation (L13) loaded the held gates for the whole settle
       phase. A fingered header and the 10 MOhm step string; a 48-finger vcm_cal
       tried on the way was not needed (see the replica common-mode source note).
     - trial_cm row
   * - L15
     - After done the switched-off vcm_cal, handed to vcm, pulled vcm 7.1 mV below
       vcm_ref's own level at ff_70C, so the ladder ran at another common mode than
       the one it was calibrated at.
     - minor
     - The leakage of the off footer through the nMOS stack reached vcm. An output
       switch, open after done, now parts the inverter from vcm_cal, and vcm sits
       0.33 mV below the unloaded level there. A thick-oxide footer, tried first,
       stopped the whole-circuit calibration at the done edge.
     - vcm_cal_done bench (the three calibrated rails at each corner)
   * - L16
     - The comparator offset bench stopped with 'timestep too small' at ss, 0 C and
       1.32 V.
     - minor
     - The comparator's regenerative and buffer nodes, tail and clock inverter had
       no wire load; with 2 to 3 fF each the crossing runs to the end.
     - comparator_offset bench at the crossing (make crossings)
   * - L17
     - With the comparator's inner nodes loaded, the filter bench's power at ff_70C
       read 50 uW: the held circuit never clocks the comparator, and after the
       noiseless supply ramp its output latch sat at mid-rail (0.50 V on both
       sides), drawing 38 uA through the latch and the output inverter.
     - serious (bench)
     - In the product the latch holds the last trial's decision. The measurement
       deck now starts the latch in the state out = 0 by its nodesets, and the
       bench fails if the latch's nodes are missing from the settle record.
     - tests test_nodesets_start_the_latch_decided_and_keep_other_nodes and
       test_nodesets_need_the_latch_nodes; power row
   * - M1
     - The first model took every block at vcm and its cutoff was 3.85% off the
       transistors at ss_0C and 2.87% at ff_70C, because the ladder's nodes sit
       1.8 to 3.6 mV off vcm there and Gm moves about 1.4% per mV.
     - serious
     - The model tabulates each block at +-3 mV of each port's common mode and
       solves the nodes' common mode before taking the admittances.
     - model_agreement row (0.05% at each corner, make model)
   * - M2
     - With the cubic transconductance alone the model's THD was 3 to 4 dB better
       than the transistors' at tt_27C and ss_0C.
     - minor
     - The model carries the common mode moving at twice the tone frequency and
       the output-voltage cubic terms; every corner is now within 0.4 dB at 20 mV.
     - model bench (transistor and model THD side by side, doc/model_fit.rst)
   * - M3
     - The ladder benches returned the source current to vcm_ref, so at ff_70C the
       input gates' 0.24 nA pulled vcm down by 1.05 mV.
     - minor
     - The ladder benches sense vcm without loading it, as the filter bench does;
       ladder_noise at ff_70C went from 50.88 to 51.52 uVrms.
     - ladder_noise row (fddta configuration)
   * - M4
     - With the logic clocked from a digital source, an event that met a rejected
       time step stopped the co-simulation ('time reversal in Icarus Shim VPI'),
       every time at the first clock edge, on which all the logic's outputs leave
       their unknown state.
     - serious
     - The pin's own clock drives the first four cycles and the digital source
       starts at the fifth; the filter and typ benches fail on any 'Error' line
       of an ngspice log.
     - filter and typ benches at every corner and sample
   * - M5
     - The logic bench ended with an error exit when it found failures, so a
       planted logic fault read as a crash, which is no catch.
     - minor
     - The benches print their counts and end normally, with no FATAL line, and the
       recipe fails on an error exit or a missing count.
     - fault cal_sar_comparator_polarity (logic_bench row)
   * - S1
     - The calibration held a voltage, so the cutoff moved about +0.6 %/K after it:
       code 74, found at 27 C, gave 218.5 Hz at 7 C and 278.7 Hz at 47 C
       (filter bench on the tree of commit a10f917, FDDTA extracted).
     - serious
     - The code sets a current: gm_ref turns the DAC's voltage into ``Iref`` over
       an rhigh resistor and passes it through a diode-connected unit inverter,
       and the regulator holds a second such inverter on the rail at the same
       switching point (regulator note). The cutoff now moves by -0.12 to -0.16 %/K
       (CI run of 1288ade, FDDTA extracted, the rest schematic).
     - cutoff_drift row (the held circuit 20 K below and above the corner within
       0 to 70 C); cutoff_37C row
   * - S2
     - The passband gain follows the input common mode by 0.11 to 0.13 dB/mV; at
       ff_70C the main row fails from about +12 mV off vcm, and every bench fed the
       input around an ideal copy of vcm.
     - serious
     - The input inverters' own gm causes it (input stage note: with them replaced
       by an ideal transconductance the gain moved by 0.03 dB for +-10 mV). The
       sensitivity per mV stands, since a divider passes the common mode (see I1).
       The new input divider (k = 6/11) with a doubled input FDDTA raises the gain
       by 0.75 dB, so that +-10 mV gives -3.82 to -8.16 dB over the three corners
       (filter bench on the circuit of cb9fc93, FDDTA extracted, the rest
       schematic). The datasheet states
       the +-10 mV tolerance and the gain a system must trim.
     - main_cm row at every corner (filter bench, input common mode 10 mV above and
       below vcm)
   * - S3
     - A DC differential input breaks the THD limit: 20 mV peak at 25 Hz on 20 mV
       of DC gave -40.7 dB at tt_27C and -39.3 dB at ss_0C, from a second harmonic.
     - serious
     - The input inverters' third-order term, shifted by the DC, makes the second
       harmonic. The input divider lowers the swing at the gates to 6/11, so THD
       on 20 mV of DC is -48.6, -46.6 and -57.4 dB at tt_27C, ss_0C and ff_70C
       (same runs). The datasheet limits the DC differential input to 20 mV.
     - thd_dc row at every corner
   * - S4
     - A vref that arrives 4.8 ms after rst_n is released leaves a wrong code that
       nothing flags: the first trials run with no rail and no reset.
     - serious
     - Reproduced on the current rail before the fix (late_vref bench on the tree
       of 1fe9c3e): the first compare came at 4.36 ms with vref at 0 V, and the
       search ended at code 64 against 59. A detector on vdd, vref_ok, now holds
       the logic's reset until vref has risen past 0.29 to 0.34 V, and the logic's
       64-cycle wait covers the rail's start-up. With vref 5 ms late the search
       found 59 and the cutoff was 251.6 Hz (same bench, circuit of cb9fc93). The
       logic did not change. The datasheet gives the power-up order.
     - late_vref and late_vref_wait rows; vref_ok_threshold, vref_ok_glitch,
       vref_ok_normal and vref_ok_current rows (vref_ok_ramp bench)
   * - S5
     - The replica's gates drift through the integrating phase far from the final
       code (12.0 mV below vcm at ff_70C in trial 1), and the old drift figure
       covered only the first 40 us.
     - minor
     - The filter bench prints the gates' common mode against vcm at each compare
       (compare_cm_errors_mv). With the current reference the first trial runs
       nearer the final rail, and trial 1 at ff_70C ends 4.9 mV low. The row
       holds the last two trials, which decide bits 1 and 0. Over the eight
       mismatch samples at tt_27C the last two trials reach 0.09 to 0.87 mV, which
       the row, held at the corners, does not judge (CI run of 1288ade, FDDTA
       extracted, the rest schematic).
     - compare_cm row at every corner
   * - S6
     - The offset row read a circuit with no mismatch, so its figure was zero by
       symmetry.
     - minor
     - The locked stretch row now takes three sigma over the eight mismatch
       samples, from the cutoff_mismatch runs.
     - offset row (stretch)
   * - S7
     - The user's view: make typ ran for about six minutes with no progress line and
       drew nothing; the datasheet gave no drift, area, input tolerance or power-up
       order, and not the gain a system must trim.
     - minor
     - make typ follows the bench's log and prints each trial's decision as the
       transient runs (a bench-only watch around the logic prints them), then draws
       the rail, the code with done, and the output tone to
       build/typ/typ_transient.png. The datasheet gives the drift, the input
       common-mode and DC tolerances, the power-up order, the gain's spread over the
       corners and the input common mode, the FDDTA's drawn area and an estimate
       of the whole IP's (make area).
     - typ bench (main_typ row); datasheet
   * - G1
     - The replica's input gates float for 64 cycles, and a unit inverter's gate
       leaks 7.6 to 115 pA (one-device runs), so in the reviewer's case the gates
       fell 11.5 to 77.5 mV below vcm by the compare; the compare_cm row could
       not pass.
     - reported fatal; does not hold
     - The replica as built returns the input gates' tunnelling current through
       120 um of minimum-length pMOS overlap on each gate (gate tunnelling note),
       which the changed plan did not describe. The whole circuit gives 0.06 to
       0.39 mV in the last two trials at the three corners (CI run of 1288ade,
       FDDTA extracted, the rest schematic).
     - compare_cm row; compare_cm_errors_mv of the filter bench
   * - G2
     - The sense inverter's switching point follows the rail with a gain of 0.62
       to 0.71, not 0.5, and its node adds a pole near 20 kHz at ss_0C and code 0,
       so the crossover moves up and the margin there may fall below 45 degrees.
     - serious
     - No change was needed: with the sense inverter and the real load the worst
       margin is 60.6 degrees (ff_70C, code 0, after done), and ss_0C at code 0
       gives 76.3 degrees, because that code now asks for 2.1 nA a unit and the
       core draws 159 nA (regulator bench in the CI run of 1288ade and
       regulator_dc bench on the tree of c4a242e, schematic with the FDDTA
       extracted; regulator note).
     - regulator_pm row at codes 0 and 127; fault regulator_rc_on_mirror_diode
   * - G3
     - The voltage-to-current OTA's output must sit at vdac plus the follower's
       Vgs: with a wide follower it sits under 0.1 V at ff_70C and code 0, where
       the load mirror leaves saturation, and at ss_0C and code 127 it needs more
       room below the tail than a small input pair gives.
     - serious
     - Held: a 1 x 4 um follower left the output at 92 mV, 14 dB of loop gain and
       5 % of Iref in error at ff_70C, code 0. The follower is 0.5 x 20 um and the
       input pair 2 x 20 um with its bulk on vdd, which leave at least 151 mV at
       both ends (gm_ref bench, schematic, before and after the change on the
       tree of 7aebb76).
     - gm_ref bench (window_mv, vr_error_mv); gm_ref_pm row
   * - G4
     - A switch that powers the reference divider down after done drops enough
       to change the step against the reset if each string has its own.
     - minor
     - One pMOS of 10 x 0.13 um, bulk on vref, feeds both strings, so its drop
       scales every tap alike; it drops 0.16 mV at ss_0C (one-block run). The
       calibrated codes at ss_0C and ff_70C were the same with and without it (98
       and 21, filter bench with signoff sim before and after the switch, FDDTA
       extracted, the rest schematic).
     - cutoff rows; power_corners row
   * - G5
     - The plan gave no stability row for the voltage-to-current loop.
     - minor
     - A loop bench opens it between vr and the OTA's input: 72.4 to 78.7
       degrees at codes 0 and 127 at the three corners (CI run of 1288ade,
       schematic).
     - gm_ref_pm row
   * - G6
     - vset is fed through 1/gm of the reference nMOS, 12 to 22 MOhm, so it
       settles with a time constant near 20 us, not 3 us, inside the same settle
       phase as the regulator.
     - minor
     - Measured with the DAC, gm_ref, the regulator and the core: the search's
       largest step settles to 0.1 mV within 261 us at ss_0C, inside the 305 us
       settle phase, and the full-scale steps within 300 us (regulator_startup
       bench on the tree of c4a242e, schematic with the FDDTA extracted).
     - regulator_startup bench; trial_cm and compare_cm rows
   * - I1
     - The divider passes the common mode, so the gain's sensitivity to it is
       unchanged (0.108 to 0.135 dB/mV); the change recentres the gain, which left
       0.74 dB of margin at +-10 mV with the first divider (2 + 5 + 2 MOhm). A
       common-mode servo at the gates, tried by the reviewer as an experiment (one
       or two unit inverters on the middle of R2, fed back to both gates through
       25 to 50 MOhm), cut the gates' share of the input common mode to 0.22 to
       0.41.
     - serious
     - Not built in this version. The servo costs 7 to 16 nW, 40,700 to
       81,300 um2 of rhigh (the ladder's capacitors take about 320,000 um2) and 1
       to 3 uVrms of noise, and its common-mode loop peaks to 0.65 to 0.69 at 2.5 to
       6 kHz as drawn, so it needs compensation and a common-mode step check before
       it can be used. The rows hold without it, with the margins evened out by the
       divider's ratio, and the datasheet states the +-10 mV tolerance and the
       gain a system must trim.
     - main_cm row at every corner
   * - I2
     - The divider gives the IP a finite input resistance (6.1 to 12.0 MOhm
       differential with 2 MOhm legs), so the gain depends on the source: 1 MOhm a
       side gave -9.32 dB at ff_70C at vcm.
     - serious
     - The legs are now 5.0 MOhm and R2 12.0 MOhm (22 MOhm differential at tt_27C,
       15 at ff_70C, by the reviewer's resistor runs scaled), which cuts the loss
       to 0.9 % with 100 kOhm a side. The datasheet gives the input resistance,
       the loss law 2 Rs / (Rin + 2 Rs), which the reviewer's runs followed within
       0.02 dB, and the 100 kOhm a side for which the rows are benched.
     - main and main_cm rows (100 kOhm a side); datasheet
   * - I3
     - CMRR at 50 Hz over 24 mismatch samples at tt_27C fell from a median of
       42.3 dB to 38.4 dB, and no figure for it is stated.
     - minor
     - Stated in the datasheet as the reviewer's figure for the first divider: the
       front end must supply the channel's rejection of mains common mode. Not
       rerun with the 5 MOhm legs.
     - datasheet (no row)
   * - I4
     - The gain's spread over the corners grew by 0.2 dB, and the datasheet's gain
       figures were out of date.
     - minor
     - The datasheet takes the gains of the filter bench runs with the new
       divider.
     - main row; datasheet
   * - I5
     - Each pin draws the input gates' tunnelling current, 15 to 230 pA, which the
       netlist comment understated.
     - minor
     - The comment gives the drop across the 5 MOhm legs (under 1 mV at ff_70C),
       and the datasheet gives the input current.
     - datasheet
   * - I6
     - Benches that include the ladder were not rerun, and the model takes the
       typical divider at every corner.
     - minor
     - The model, the filter bench and every CI bench were rerun with the divider
       (model note, input stage note, CI run). The model's divider stays at its
       typical value; it moves only the source's loading, under 0.1 dB (model
       note, Not modelled).
     - model_agreement row; CI
   * - I7
     - The divider's resistors and the input and gate nodes need a matched,
       shielded layout.
     - note
     - For the drawing of the ladder: one interdigitated array of equal 154 um
       segments with dummies for R1 and R2, no logic beside the input and gate
       nodes, and a symmetric cross-connection of x0's ports.
     - none yet; the ladder is not drawn
