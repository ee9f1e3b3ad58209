Gate tunnelling in the unit OTA
===============================

The first unit inverter (nMOS 2 x 0.5/200 um in series, pMOS 3/36 um, common-mode
inverters of the same units in series) met its Gm target, but one FDDTA node with
its two readers drew 29 nS per side at ff_70C and 7.7 nS at tt_27C (schematic),
against a Gm of 108 to 120 nS. The ladder would have run with an OTA gain near 8 at ff_70C.

The figures in this note up to the fix come from exploratory ngspice decks on the
schematic (one FDDTA driving a node read by two OTAs, and single devices), which
were not kept in the project; the later ones name their bench.

Cause
-----

The loss was not the drain conductance. The kit's thin-oxide models carry gate
tunnelling current, and its conductance grows with gate area and gate voltage and
is highest at ff_70C. A one-device bench (schematic, ff_70C, gate at 0.2 V) gave
14.5 pS/um2 for a 10/10 um nMOS and about 10 pS per um of gate length for any nMOS
of 0.5 um width or less, so a narrow device leaks as if it were about 0.7 um wide.
The pMOS leaks about five times less. A common-mode inverter has its gates on an
output node, so its tunnelling appears as a shunt conductance on a ladder node,
and at half size in series it had twice the input inverter's gate area.

Fix
---

The input nMOS was narrowed to 2 x 0.3/120 um, which keeps the ff_70C rail at
0.405 V for 108 nS (DR3, rail sweep, schematic), and the common-mode inverters are made of minimum-width
devices (nMOS 0.15/60 um, pMOS 0.75/9 um). The same node then drew 13.2 nS per
side at ff_70C, 3.4 nS at tt_27C and 1.7 nS at ss_0C (schematic, one FDDTA driving
its node, two reading OTAs, measured with 0.75/9 um common-mode pMOS before they
were enlarged to the 1.5/18 um unit for noise). The gate capacitance per side fell from 16.6 pF to
2.4 pF, which also cut the part of each ladder capacitor that moves with the
corner. Full-size common-mode inverters were tried and were worse at ff_70C
(gain at 10 Hz -9.31 dB against -9.10 dB, ladder_ac bench at the 108 nS rail,
schematic), because their drain conductance rose
more than their tunnelling fell.

Doubled unit
------------

Because a gate narrower than about 0.5 um tunnels in proportion to its length
only, doubling the width of every unit device (input nMOS 2 x 0.6/120 um, pMOS
3/18 um, common-mode nMOS 4 x 0.3/60 um, common-mode pMOS 2 x 3/18 um) doubles Gm
at the same rail while the tunnelling conductance barely grows. The OTA's
output conductance at ff_70C and 0.36 V fell from 5.6 to 4.7 nS while Gm rose
from 77 to 121 nS, and Gm/Go at the calibrated rail rose from about 20 to 40
(ota_sweep bench, schematic). The ladder alone at its 250 Hz rail at ff_70C gives
-7.6 dB at 10 Hz (ladder_ac bench, schematic), against -9.1 dB before, and the
calibrated filter -6.9 dB at 25 Hz (filter bench, see the README's results).
