FDDTA layout
============

The FDDTA is drawn as one flat cell, ``fddta``, of two matched unit OTAs (instances
xa and xb of the schematic) whose outputs are tied. Its 60 transistors sit in three
rows of sg13_lv devices, each row holding one device size, and every device is
drawn upright with its channel length along y. The input nMOS (0.6/120 um, two in
series) and the common-mode nMOS (0.3/60 um, four in series) stand side by side, and
the pMOS (3/18 um) row lies above them in one n-well. The node capacitors of the
ladder are not part of the cell.

You build the GDS with ``make layout`` (build/layout/fddta.gds) and the figure
below with ``make layout-figure``. ``signoff extract signoff/fddta.toml fddta``
writes the extracted netlist in seconds, and ``signoff run signoff/fddta.toml``
runs DRC, LVS, extraction, the noise row and the planted fault.

.. figure:: figures/fddta_layout.png
   :width: 60%

   The drawn cell, with the pMOS row at the top, the input nMOS row at the lower
   left, the common-mode nMOS row at the lower right and the Metal4 port straps on
   the right (from ``make layout-figure``).

Floorplan
---------

The series devices of one inverter half (a unit) stand next to each other and
zigzag: the first and second are joined in Metal1 at the bottom, the second and
third at the top, and so on. The output and the supply of a unit with an even
number of devices are therefore both at its top end, and a single pMOS has its
output at the top and vcore at the bottom. Each gate is contacted on the right of
its device, near the bottom end.

Every connection that leaves a unit rises in Metal2 to a horizontal Metal3 track
of its net, in a group of tracks below or above each tier of rows. Each net's
tracks end on one vertical Metal4 strap at the right side, which is the port.

Matching
--------

A is instance xa (inputs pp and pn) and B is xb (inputs nn and np). The number of a
unit follows the ota schematic: 1 is the input inverter from in_p to out_n, 2 from
in_n to out_p, 3 and 6 are the diode-connected common-mode inverters on out_n and
out_p, 4 and 5 the cross-coupled ones. Every group is ordered ABBA, so that the two
OTAs share one centroid in every row, and each group has a dummy at each end.

=================== ================================================== ==============
Row                 Order, left to right (T tie, D dummy)               Devices
=================== ================================================== ==============
input nMOS          T D A1 B1 B2 A2 D T                                 8 + 2 dummies
common-mode nMOS    T D A3 B3 B4 A4 D T D A5 B5 B6 A6 D T               32 + 4 dummies
pMOS                D A3 B3 B4 A4 A1 B1 B2 A2 A5 B5 B6 A6 D             20 + 2 dummies
=================== ================================================== ==============

The dummies have gate, source and drain on vss (nMOS) or vcore (pMOS), so LVS
drops them as shorted devices.

Ties
----

The nMOS rows have a vertical substrate tie (ptap1, 0.5 um wide, the full device
length) at each end and one between the two groups of the common-mode row, so no
n+ diffusion is more than about 12.5 um from a tie. The pMOS row has an n-well tie
(ntap1, 1 um high, the full row width) under and over it. The ties reach vss and
vcore through the same risers and tracks as the devices.

Ports
-----

Each port is a 1 um Metal4 strap, labelled on Metal4 (50/25) with a pin shape
(50/2) at its top end. Places are in um from the cell's origin.

======== ============= ========================
Port     Strap x       Label y
======== ============= ========================
pp       87.1          136.18
pn       89.1          135.38
np       91.1          132.98
nn       93.1          132.18
out_p    95.1          164.26
out_n    97.1          163.46
vcore    99.1          165.06
vss      101.1         130.38
======== ============= ========================

Area and wiring
---------------

The cell is 103.6 x 165.6 um (17,152 um2). About 51 x 60 um above the
common-mode nMOS row is empty. Magic extracts 733 fF of wiring capacitance in all,
of which about 250 fF lies on each output and about 80 fF on each input.

Verification
------------

The figures below come from ``signoff run signoff/fddta.toml -j 2`` on the
uncommitted work tree over commit 4fef87f, extracted with capacitance only, and
from ``signoff sim signoff/fddta.toml ladder_noise --corner CORNER --schematic`` for
the schematic column. The verdict was SIGNOFF PASS.

================ =========================================================
Check            Result
================ =========================================================
DRC              no violation in the kit's KLayout deck, main and maximal
                 rule sets, one thread a run
LVS              60 devices and 8 ports match (Magic and netgen)
Extraction       733.2 fF of wiring, no resistors
Planted fault    caught by LVS (input pMOS sources drawn onto vss)
================ =========================================================

The noise testbench, ladder_noise, is the ladder with its five FDDTAs extracted and
its input OTA and vcm_ref as schematic, driven through 100 kOhm a side around vcm
and loaded with 2 pF a side. It bisects the rail between 0.3 V and the corner's vdd
in 18 steps on the drop from 10 to 250 Hz, measures the -3 dB cutoff against the
10 Hz gain on a 200-point-a-decade sweep, and then runs .noise of v(out_p, out_n)
from 0.5 to 400 Hz. The input-referred density is integrated from 1 to 250 Hz by
trapezoids in the deck. The noise figure is printed only when the cutoff is within
0.5% of 250 Hz, so a missed trim fails the row.

.. list-table:: ladder_noise, extracted and schematic
   :header-rows: 1

   * - Corner
     - Rail (V)
     - Cutoff (Hz)
     - Gain at 10 Hz (dB)
     - Noise, extracted (uVrms)
     - Noise, schematic (uVrms)
   * - tt_27C
     - 0.57353
     - 249.98
     - -6.45
     - 42.65
     - 42.66
   * - ss_0C
     - 0.68658
     - 249.98
     - -5.93
     - 37.95
     - 37.96
   * - ff_70C
     - 0.43946
     - 249.98
     - -7.61
     - 50.88
     - 50.91

The limit is 60 uVrms at every corner. The extracted wiring raises the trimmed
rail by 0.14 to 0.17 mV and changes the noise by 0.1% or less. The in-deck
integration was checked on the tt_27C spectrum against the project's own
integration of the same raw file, which gave the same 42.651 uVrms.

Not run here: mismatch samples, the whole circuit on the extracted FDDTA, and
density and antenna rules.

Failure notes
-------------

pMOS implant spacing
  The pMOS PCells each draw their own pSD, which left 0.25 um gaps between
  neighbours at the 3.85 um pitch (pSD.b asks 0.31 um), 21 violations. One pSD
  rectangle is now drawn over the whole pMOS row.

One-point sweep
  ngspice runs ``ac lin 2 10 250`` at 10 Hz alone, so the first search indexed a
  scalar and stopped. The search sweeps three points.

No noise data
  The ``save`` of the two outputs for the search left .noise with nothing to write
  ("no data saved for Noise analysis"). The deck deletes the save list before
  .noise.

ngspice's integrated noise
  On a plain RC check, ngspice's ``inoise_total`` read 263 nV against the 203 nV of
  4kTR over 249 Hz, while trapezoids on ``inoise_spectrum`` gave 203.16 nV. The deck
  integrates the spectrum itself.

Supply not used
  signoff refused the first deck because it never used {vdd}, which the corners
  set, and the locked noise row carries no reason. The rail search now takes the
  corner's vdd as its ceiling, since the rail is regulated down from vdd.

Floor area
  The first floorplan stacked the three rows and took 103.6 x 232.4 um
  (24,081 um2). Placing the two nMOS rows side by side under the pMOS row gave
  17,152 um2 with the same matching pattern.
