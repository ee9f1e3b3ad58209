Power-up and the reference detector
===================================

The calibration logic sees rst_n only once vref is up. A detector on vdd,
``vref_ok``, watches vref, and a kit AND gate passes rst_n to the logic as
``rst_int`` while vref_ok is high. The logic's own 64-cycle wait after that
release (about 2 ms) covers the rail's start-up (0.28 ms at worst, startup bench),
so the first trial runs on a settled rail whatever the order of vdd, vref and
rst_n.

.. list-table::
   :header-rows: 1

   * - Signal
     - Meaning
   * - vref_ok
     - high once vref has risen past the detector's rising threshold, low again
       once it falls past the falling one
   * - rst_int
     - rst_n AND vref_ok, the logic's reset; its release is synchronised in the
       logic as before

A vref that drops below the falling threshold after done resets the logic, so done
falls and a new search starts from code 64 once vref is back.

Detector
--------

The detector compares two currents that both follow vref. A pMOS stack from vdd,
whose lower device has its gate on vref, gives a reference current that falls as
vref rises. It is mirrored onto a node that an nMOS stack, with its gate on vref,
pulls down. Both stacks are long weak-inversion devices of the same shape, so their
currents move together over the corners and the crossing stays near 0.3 V. A
single device against a current source would cross near 0.1 V at ff_70C. While ok
is low, one more diode in the nMOS stack raises the rising threshold, which gives
the detector its hysteresis. Two restoring stages and a kit inverter drive ok. The
second stage's pull-down passes through three nMOS with their gates on vref, so that
ok stays low while vdd ramps with vref at 0. The sizes and their reasons are in the
netlist.

The vref_ok_ramp bench runs the detector alone at each corner: a slow triangle on
vref for the thresholds, the supply current with vref at 0.6 V and at 0, the normal
power-up with vdd and vref ramping together in 100 us, and the late case.

.. list-table:: vref_ok_ramp bench, schematic, on the tree of cb9fc93
   :header-rows: 1

   * - Figure
     - tt_27C
     - ss_0C
     - ff_70C
     - Row limit
   * - Rising threshold (V)
     - 0.338
     - 0.343
     - 0.289
     - 0.2 to 0.5
   * - Falling threshold (V)
     - 0.268
     - 0.231
     - 0.252
     -
   * - Current, vref at 0.6 V (nA)
     - 0.10
     - 0.02
     - 2.41
     - 3 or less
   * - Current, vref at 0 (nA)
     - 2.03
     - 0.41
     - 8.52
     -
   * - ok up after a joint 100 us ramp (us)
     - 50
     - 70
     - 50
     - 140 or less
   * - Highest ok with vref at 0 (V)
     - 0.023
     - 0.034
     - 0.048
     - 0.3 or less
   * - ok down after vref drops (us)
     - 91
     - 130
     - 76
     -

ok rose once on the late arrival and once on the slow rise, and fell once, at
every corner. The detector was also run over 8 mismatch samples at tt_27C while it
was designed, outside CI, and 1 of the 8 (sample 4) stopped on a time step too small at the
trip (node p1). The other seven gave rising thresholds of 0.333 to 0.342 V and
falling thresholds of 0.264 to 0.274 V. The 1 us step limit of
the bench was chosen because larger steps stopped there at the corners.

Late reference
--------------

The late_vref bench runs the whole circuit at tt_27C with vdd up from the start,
rst_n released at 0.1 ms and vref ramping from 0 to 0.6 V in 100 us from 5.1 ms,
then holds the code found and measures the cutoff. Its rows are late_vref (the
cutoff, 230 to 270 Hz) and late_vref_wait (vref at the search's first compare,
0.594 V or more).

**Failure: a late vref left a wrong code.** Before the detector, the search ran its
first trials with no reference. The rail, the replica's reset and its step all come
from vref, so those trials compared nothing. In the late_vref bench on the tree of
1fe9c3e (schematic, FDDTA extracted) the first compare came at 4.36 ms with vref
at 0 V, trial 1 kept bit 6, and the search could then end no lower than 64. It
ended at code 64, against 59 with vref present, and trial 2 compared with the
replica's gates 204 mV below vcm. The cutoff, 259.8 Hz, still lay inside 230 to
270 Hz at tt_27C, so only the code and vref at the first compare showed the fault.
At ff_70C, where the right code is 21, the same fault would have left 64 or more.
The fix is the detector above, and the late_vref_wait row holds it.

**Result.** With the detector (late_vref bench, tt_27C, circuit of cb9fc93, FDDTA
extracted, the rest schematic) the logic left reset at 5.184 ms, with vref at
0.51 V on its ramp, the first compare came at 9.43 ms with vref at 0.600 V, and the
search found code 59, the same as with vref from the start. The cutoff was
251.6 Hz and the bench took 228 CPU-seconds.
