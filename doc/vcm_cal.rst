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

After ``done`` a pMOS header and an nMOS footer cut the inverter's current, and an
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
end of each 1 ms step (static).

.. list-table::
   :header-rows: 1

   * - Corner
     - 64 to 96, after 305 us (mV)
     - 96 to 32, after 305 us, against settled vcm (mV)
     - Static at 96 (mV)
     - Static at 32 (mV)
   * - tt_27C
     - -0.28
     - 0.39
     - -0.22
     - -0.15
   * - ss_0C
     - -0.41
     - 5.53
     - -0.13
     - -0.59
   * - ff_70C
     - -0.40
     - -0.27
     - -0.39
     - -0.29

The step from 96 down to 32 at ss_0C is slow because the inverter's
conductance at code 32 is a few per cent of that at code 121. The search never
visits those codes at ss_0C, because it starts at 64 and moves up. The figure that
counts is the one that the filter bench takes from the whole circuit's calibration,
``trial_cm_error_mv``, the worst of the seven trials at each corner.
