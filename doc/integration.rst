Whole-circuit integration
=========================

The failures below were met while the blocks were first run together, each in a
schematic simulation of the whole circuit at tt_27C. Each is kept with its cause and
the fix now in the benches or the circuit.

Logic that never leaves its power-up state
------------------------------------------

In the first startup and typ runs the code lines stayed at 0, the DAC output floated
and the core rail rose to 1.19 V. The co-simulated logic only runs when one of its
inputs changes, and its asynchronous reset only acts on a falling rst_n. A reset held
low with the clock still, or a reset tied to the rising supply, gave it neither.
The startup bench now runs the clock with reset held low, and the typ and filter
benches hold reset low through the supply ramp and release it once vdd is valid.

A held code that the simulator did not apply
--------------------------------------------

A stand-in logic model holding the calibrated code in the measurement deck gave 0
on every output, for the same reason: with no input event the co-simulation never
drives its outputs, not even at the operating point. The measurement deck now keeps
the logic's own kit buffers, in the same order, with their inputs tied to vdd or vss
at the levels the logic leaves after done, so no co-simulation runs there.

Operating point at full supply
------------------------------

A calibration deck that started at full supply stopped with 'timestep too small' in
its operating point, because the logic's outputs, still unset, left every DAC switch
open. The calibration deck now starts from a 100 us supply ramp, whose operating
point is the trivial one at 0 V.

Calibration CPU time
--------------------

A 1.5 ms slice of the calibration transient took 132 CPU-seconds, which scales to
about 27 CPU-minutes for the whole 18 ms. About 30 time points fall on each clock
edge, and ngspice cuts its truncation factor to 1 when a co-simulation is present.
The calibration decks set reltol to 1e-3 and xtrtol to 7, and the filter bench's
calibration now takes about 9 CPU-minutes at tt_27C (517 s for the whole bench in the
CI run of commit c44ffdd). The DAC's 513 rhigh units cost about half of each time point and are the
next thing to cut.

With the doubled unit and vcm_cal the filter bench took 1,250 to 1,370 CPU-seconds a
run in CI, almost all of it in the calibration. In hand runs of the filter bench's
calibration deck (tt_27C, schematic with the FDDTA extracted, ngspice on one thread
beside other work on the machine), a 3 ms slice took 110 s with
4,481 time points, about 23 for each clock edge, because each edge of the pin's 5 ns
pulse cuts the step to a fraction of a nanosecond and the step can only double from
there. The same slice with the logic clocked from a digital source took 14 s with 698
points, and without the DAC string and tree (vset from a source) 65 s with the pin's
clock, so the DAC costs about 40% of each point.

The filter bench's calibration now drives the clock pin for the first four cycles,
in which the logic leaves its unknown power-up state, and then clocks the logic
from a d_source merged into its clock input, with the pin's kit buffer kept in place
so that the devices draw in the same order in both decks. The pin's own path (1 kOhm,
5 ns edges, kit buffer) is simulated in the cal_sar_cosim bench and in the typ bench,
whose whole calibration still runs from the pin.

Three failures were met on the way:

- With the sparse steps, reltol 1e-3 and a truncation factor of 7 misread the ramp.
  At tt_27C the fourth trial (code 72) ended positive where runs with a 1 us step
  limit or at reltol 1e-4 both gave -9.3 mV, and the search ended at code 71
  (236.9 Hz) instead of 74. The pin's clock had hidden this, since its edges kept the
  steps short. The calibration deck now keeps the configuration's reltol 1e-4.
- A clock event from the digital source that met a rejected time step could not be
  undone in Icarus ('time reversal in Icarus Shim VPI'). It happened at the first
  clock edge, on which the logic leaves its unknown state and all its outputs change
  at once. The pin's clock now gives those first edges, with its short steps, and
  the digital source starts at the fifth cycle. The filter bench fails on any
  'Error' line in an ngspice log, so a reversal cannot pass unnoticed.
- With no clock edge at all before reset release, the logic never left its unknown
  state and the rail rose to 1.16 V.

The three corners (filter bench, signoff sim, schematic with the FDDTA extracted)
then gave codes 74, 119 and 16 at tt_27C, ss_0C and ff_70C, against 74, 119 and 15
with the pin's clock at reltol 1e-3 (CI run of c8df241), at 228, 231 and 218
CPU-seconds a run (signoff sim beside other work on the machine), against about 730 before.

Comparator current
------------------

An early comparator drew 49 uA from vdd with its clock low, which took the total
power to 59 uW in the first measurement deck. The comparator was reworked (see the comparator
design note), and its idle current is now leakage only;
the CI run gives 0.442 uW in all at tt_27C.

Replica gates sampled off the common mode
-----------------------------------------

With the replica's gates on vcm, the calibration at ss_0C ended at code 95
(141 Hz), because one unit inverter could not move the 40 pF of coupling
capacitors to the new common mode within a settle phase. The gates now have their
own source, vcm_cal (see the replica common-mode source note), and the filter
bench prints the worst difference over the seven trials (trial_cm_error_mv).

A bench source that loaded vcm
------------------------------

In the first runs with vcm_cal, ff_70C showed the gates 0.75 to 1.07 mV above
vcm in every trial. The bench's input sources were referred to the vcm node, so
the input OTA's gate current returned through vcm_ref and moved vcm. The benches
now feed their input from a copy of vcm that draws no current, as the preceding
stage's common-mode loop would, and the error fell to 0.28 mV. The datasheet asks
for the same on the vcm pin.

Operating point of the held circuit
-----------------------------------

With the doubled unit, the measurement deck's operating point at full supply
failed at tt_27C and ss_0C. ngspice then falls back to a transient operating
point without an error, and its short ramp left vcm at 0.168 V instead of
0.266 V, so the ac response read +4.7 dB at 10 Hz and a cutoff of 185 Hz while the
tone's gain was right. Dynamic and true gmin stepping, source stepping, pivtol
1e-20 and rshunt 1e12 all failed alike. The filter bench now settles the held
circuit for 3 ms from a supply ramp, gives every node's last value as a nodeset
(the operating point then converges in a few seconds) and fails any deck whose
operating point falls back to a transient one.

The held circuit never clocks the comparator. After a noiseless supply ramp its
output latch can stay with both sides at mid-rail, which ff_70C did once the
comparator's inner nodes had their wire loads: the power read 50 uW, 38 uA of it
through the latch and its output inverter. In the product the latch holds the last
trial's decision, so the nodesets start it in the state out = 0 (the review
table's L17).

Upper-case letters in the work path
-----------------------------------

ngspice lowercases the deck's text, the d_cosim model's path to the logic's vvp file
among it. A filter bench run from a folder named with a capital letter
(``/tmp/exA``) printed "Unable to open input file", ran without the logic and ended
with "done never rises within 30 ms". In a CI run from ``/tmp/ciA`` nine of the
twelve calibrating runs failed that way, but the filter runs at ss_0C and ff_70C and
the typ run hung instead: both of ngspice's threads waited in the co-simulation
shim (``cr_yield_to_sim`` and ``run_vvp``, read with gdb) with no CPU used, until
the run was stopped. The filter and typ benches now give the logic and the clock file
to their decks as paths relative to the run folder, which carry no capitals, and
stop before the run if a path would. The deck benches (startup, cal_sar_cosim,
typ_pin) take the logic from ``$ROOT`` and still need the project under a path in
lower case.

Bench time-out
--------------

With eleven calibrations and other work on eight cores, the filter bench's
calibration took more than the 30 minutes that the configuration allowed, and
signoff ended every run. The whole-circuit benches now have 100 minutes. The
CPU time of a calibration is about 1,000 to 1,200 s at every corner (filter
bench, cpu_s), more than the plan's 300 s.
