Replica common-mode source
==========================

``vcm_cal`` holds the replica's gates at the ladder's common mode while the
calibration runs. It is a diode-connected inverter of 48 fingers, each the
ladder's unit (nMOS 2 x 0.6/120 um in series, pMOS 3/18 um), so its output sits
at the switching point that ``vcm_ref`` gives the ladder, at 48 times the
conductance. In every settle phase the replica's input switches connect both
gates to it while the far plates of the two 20 pF coupling capacitors sit on
``step_b``, so after each code step the source must move about 40 pF to the new
common mode within the 10 cycles of settle.

After ``done`` a pMOS header (eight fingers of 4/0.13 um) and an nMOS footer (two
of 4/0.13 um) cut the inverter's current, and an
nMOS switch hands the replica's gates to ``vcm``, so they never float. The
replica stays in its settle state from then on, and ``vcm`` charges the coupling
capacitors once.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``vcm``
     - in
     - the ladder's common mode from ``vcm_ref``, taken after ``done``
   * - ``vcm_cal``
     - out
     - common mode for the replica's input switches
   * - ``done``, ``done_n``
     - in
     - calibration finished, and its complement, 0 or ``vdd``
   * - ``vcore``, ``vss``
     - supply
     - core rail and ground

Why it was needed
-----------------

The first whole-circuit version took the replica's gates from ``vcm``, whose
single unit inverter has tens of MOhm at ss_0C and the lower codes. With the
coupling capacitors its time constant was about 1.2 ms against a settle phase of
305 us, so each trial after a code step sampled the gates off the settled common
mode. At ss_0C the second trial sampled them 27.6 mV low, the ramp ran about half
as fast again as it should, a bit was cleared that should have been kept, and the
search ended at code 95 where the ladder needed about 121 (141 Hz). At tt_27C the
fourth trial sampled 6.5 mV high and kept a bit that the later trials
contradicted. The same load held ``vcm`` back at start-up (2.26 ms at ss_0C).
Because Gm moves about 1.4% for each mV of input common mode, the gates must be
within 0.5 mV of the settled ``vcm`` at the end of every settle phase.

Measured figures
----------------

The block bench ``vcm_cal_step`` (``bench/vcm_cal/vcm_cal_tb_step.spice``, schematic)
steps the rail from code 64 to 96 and then to 32 with the replica held in settle,
and prints the gates' common mode against ``vcm`` 305 us after each step and at the
end of each 1 ms step (static). The figures are from
``signoff sim signoff/arum_gyre.toml vcm_cal_step --corner CORNER`` with the 48
fingers and the fingered header.

.. list-table::
   :header-rows: 1

   * - Corner
     - 64 to 96, after 305 us (mV)
     - 96 to 32, after 305 us, against settled vcm (mV)
     - Static at 96 (mV)
     - Static at 32 (mV)
   * - tt_27C
     - -0.12
     - 0.26
     - -0.08
     - -0.05
   * - ss_0C
     - -0.23
     - 3.19
     - -0.04
     - -0.59
   * - ff_70C
     - -0.16
     - -0.10
     - -0.16
     - -0.11

The step from 96 down to 32 at ss_0C is slow because the inverter's
conductance at code 32 is a few per cent of that at code 121. The search never
visits those codes at ss_0C, because it starts at 64 and moves up. The figure that
counts is the one that the filter bench takes from the whole circuit's calibration,
``trial_cm_error_mv``, the worst of the seven trials at each corner. At ss_0C it is
0.338 mV in trial 2 (64 to 96), from ``signoff sim signoff/arum_gyre.toml filter
--corner ss_0C`` with the FDDTA extracted. Of that, 0.18 mV is the gates short of
``vcm`` at the end of settle, and 0.16 mV is ``vcm`` itself still rising between the
end of settle and the compare.

The same run's eight mismatch samples give 0.22 to 0.63 mV. The row judges the
nominal circuit only. In the samples the static part is the random offset between
``vcm_ref``, one unit, and ``vcm_cal``, 48 of them, which the calibration's error budget
counts as the replica common-mode inverter's mismatch.

Design failures
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With 32 fingers the gates ended trial 2 at ss_0C 0.504 mV off the settled
       ``vcm`` (CI run of a10ff86), against 0.5 mV.
     - Two parts. The header was a single 8 um finger with only the rail, about
       0.63 V, as gate drive. It dropped 0.18 mV and pulled the switching point
       0.1 mV low. The inverter's conductance at code 96, below the ss_0C code, against
       its own gates and the 40 pF of coupling capacitors, gave a time constant near
       70 us, so 0.29 mV of the step was left at the end of settle (vcm_cal_step).
     - A header of eight 4 um fingers (0.06 mV drop) and 48 fingers in place of 32
       (0.18 mV left, vcm_cal_step). trial_cm at ss_0C is now 0.338 mV.
   * - Widening the single-finger header to 32 um and then 64 um made the drop larger
       (9 mV at 64 um).
     - The kit's lv pMOS in one finger conducts less per micrometre above about
       16 um. With the gate at 0 V, the source at 0.627 V and 1 mV across (ss, 0 C,
       a scratch operating point outside the benches), single fingers of 8, 12, 16,
       24, 32 and 64 um carry 0.56, 0.84, 0.98, 0.38, 0.13 and 0.022 uA, while
       fingers of 4 um scale with the total width (2.26 uA at 32 um). The gate
       current does scale: 24 um in one finger and in six tunnel 7.2 and 7.3 pA at
       tt with 0.32 V across, so the replica's 24 um tunnelling devices, which
       matter only for their gate current, are not affected.
     - The header is drawn as fingers of 4 um.
