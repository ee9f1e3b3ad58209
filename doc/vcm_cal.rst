Replica common-mode source
==========================

``vcm_cal`` holds the replica's gates at the ladder's common mode while the
calibration runs. It is a diode-connected inverter of 32 fingers, each the
ladder's unit (nMOS 2 x 0.6/120 um in series, pMOS 3/18 um), so its output sits
at the switching point that ``vcm_ref`` gives the ladder, at 32 times the
conductance. In every settle phase the replica's input switches connect both
gates to it while the far plates of the two 20 pF coupling capacitors sit on
``step_b``, so after each code step the source must move about 40 pF to the new
common mode within the 10 cycles of settle.

After ``done`` a pMOS header (eight fingers of 4/0.13 um) and an nMOS footer (two
fingers of 4/0.13 um) cut the inverter's current, an output switch parts the
inverter from ``vcm_cal``, and a second switch hands the replica's gates to ``vcm``,
so they never float. The replica stays in its settle state from then on, and ``vcm``
charges the coupling capacitors once. The output switch keeps the off inverter's
leakage away from ``vcm``; it carries only the coupling capacitors' charge, so it
adds no offset in calibration. A third switch then holds the inverter's own node at
vss, so that no node of the block is left to float on leakage.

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
``signoff sim signoff/arum_gyre.toml vcm_cal_step --corner CORNER`` on the tree of
commit 2295f79 (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - 64 to 96, after 305 us (mV)
     - 96 to 32, after 305 us, against settled vcm (mV)
     - Static at 96 (mV)
     - Static at 32 (mV)
   * - tt_27C
     - -0.06
     - -0.03
     - -0.06
     - -0.04
   * - ss_0C
     - -0.03
     - 2.56
     - -0.03
     - -0.61
   * - ff_70C
     - -0.17
     - -0.16
     - -0.17
     - -0.16

The step from 96 down to 32 at ss_0C is slow because the inverter's
conductance at code 32 is a few per cent of that at code 121. The search never
visits those codes at ss_0C, because it starts at 64 and moves up. The figure that
counts is the one that the filter bench takes from the whole circuit's calibration,
``trial_cm_error_mv``, the worst of the seven trials at each corner (README).

The block bench ``vcm_cal_done`` (``bench/vcm_cal/vcm_cal_tb_done.spice``, schematic)
holds the circuit in its state after ``done``, with the replica in settle and its
gates on ``vcm`` through the handover switch, and prints how far ``vcm`` sits from a
second, unloaded ``vcm_ref`` on the same rail after 20 ms. At the rails that the
corners calibrate to, from ``signoff sim signoff/arum_gyre.toml vcm_cal_done
--corner CORNER --samples 0`` on the tree of commit 2295f79 (schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Rail (V)
     - vcm against unloaded vcm_ref (mV)
   * - tt_27C
     - 0.57
     - +0.05
   * - ss_0C
     - 0.68
     - +0.02
   * - ff_70C
     - 0.44
     - -0.33

Design failures
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The gates ended trial 2 at ss_0C (code 64 to 96) 0.504 mV off the settled
       ``vcm`` (CI run of a10ff86), against 0.5 mV. The block bench gave -0.41 mV
       305 us after the same step, of which -0.13 mV was static.
     - Two parts. The header was a single 8 um finger with only the rail, about
       0.63 V, as gate drive. It dropped 0.18 mV and pulled the switching point
       0.1 mV low. The slow part looked like the inverter's own time constant
       (near 70 us), and a second cut took 48 fingers and a fingered header, which
       gave 0.338 mV (``signoff sim`` of the filter bench at ss_0C). It was not: the
       code step kicks the far plates and so ``step_b``, a 1.8 MOhm tap, and while
       ``step_b`` relaxed the held gates drew its charge through ``vcm_cal``. With the
       step string cut to 10 MOhm (see the replica note) the 64-to-96 step leaves
       -0.13 mV with the first cut, all of it static, and -0.03 mV with 32 fingers,
       the fingered header and the output switch below.
     - A header of eight 4 um fingers (0.05 mV drop) and the step string at a quarter
       of its resistance; back to 32 fingers.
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
   * - After ``done`` the handover pulled ``vcm`` 7.1 mV below the unloaded level at
       ff_70C with the first cut, and 13.5 mV with the 48-finger cut
       (``vcm_cal_done``, rail 0.44 V). In the filter bench at ff_70C ``vcm`` fell
       from 0.2185 V in the last trial to 0.2103 V in the measurement.
     - The off footer's leakage, drawn from ``vcm`` through the nMOS stack. A
       thin-oxide footer at minimum length leaks the least of the thin-oxide
       choices; a 1 um long one leaked more (-70 mV with 48 fingers). A
       thick-oxide footer (16/0.45 um) left +0.9 mV, but the whole-circuit
       calibration then stopped with 'timestep too small' at the done edge, at
       tt_27C and ff_70C, which a block bench with the same edge did not show.
     - An output switch between the inverter and ``vcm_cal``, open after done, with
       the thin-oxide footer: -0.33 mV at ff_70C.
   * - With the output switch open the held circuit's operating point did not
       converge at ss_0C (filter bench, measurement deck).
     - The inverter's own node, which gates 96 long devices, floated on leakage
       alone once the switch opened.
     - An nMOS holds that node at vss after done, which also turns the nMOS stack
       fully off.
   * - With that pull-down at 0.3/0.13 um the regulator bench stopped with 'timestep
       too small' at the done edge (tt_27C, code 127), and at the ss_bcs crossing.
     - Not traced to one device. With either the 0.13 um pull-down or the 32 um
       header taken out, the run went through.
     - A pull-down 10 um long, which discharges the node more slowly. Its
       leakage in calibration moves the static figure at ff_70C from -0.14 to
       -0.17 mV.
