Core regulator
==============

The regulator sets the core rail ``vcore`` so that a unit inverter on it carries the
current that ``gm_ref`` asks for. Its target ``vset`` is the switching point of
``gm_ref``'s reference inverter, which carries ``Iref``. A diode-connected unit
inverter on ``vcore``, the sense inverter, gives the feedback: the loop holds the
sense inverter's switching point on ``vset``, so the two equal nMOS stacks carry
equal currents and the sense inverter carries ``Iref`` (see Transconductance
reference below). The rail is then the one at which every unit inverter of the ladder
carries ``Iref`` with its input at ``vcm``, whatever the thresholds and the
temperature. It reaches 0.38 to 0.75 V over the corners (``regulator_dc``).

A PMOS-input five-transistor OTA compares ``vset`` with the sense inverter's
switching point ``sense``. Its output ``oa`` drives an nMOS, and a pMOS mirror on
``vdd`` copies that nMOS current 24 times onto the PMOS pass device, so the pass gate
is referred to ``vdd`` and can shut the pass device at any code. The sense
inverter's switching point moves with the rail by ``gm_p / (gm_n + gm_p)``, 0.6 to
0.7 in moderate inversion, where the 2:1 divider of the earlier rail gave 0.5. A
string of eight 1 MOhm rhigh units from ``vcore`` to ``vss`` is the rail's constant
bleed of 55 to 101 nA. The bleed keeps the pass device's gm up when the core draws
little.

The OTA's tail current is set from ``vref``: an nMOS follower with its gate on
``vref`` puts about 0.42 V across a 100 MOhm rhigh resistor, and a 1:1 pMOS mirror
copies that 4 nA into the tail. There is no self-biased loop, so nothing needs a
start-up circuit.

Transconductance reference
--------------------------

The calibration sets a current, not a voltage. ``gm_ref`` turns the DAC's voltage
into a current ``Iref`` and passes it through a diode-connected unit inverter, the
reference inverter. Its switching point is ``vset``, the regulator's target. The
regulator then moves the core rail until the sense inverter on ``vcore`` has the
same switching point. The two nMOS stacks are equal and carry equal currents at equal gate
voltages, so the sense inverter carries ``Iref``, and so does every unit inverter on
``vcore`` whose input sits at ``vcm``, which is the switching point of another such
inverter (``vcm_ref``). The ladder's transconductance is therefore set by a current,
whatever the thresholds:

``Iref = vdac / Rv``

``Gm = gm_n + gm_p = Iref (1 / (n_n UT) + 1 / (n_p UT))``

The second line holds in weak inversion. The unit's nMOS stack runs in moderate
inversion at 6 nA, where ``Gm / Iref`` is lower (about 42 /V at tt_27C), but it is
still a property of the devices and the temperature and not of the thresholds.

``Rv`` is rhigh, whose sheet falls by 2,300 ppm/K, so ``Iref`` rises by about
0.23 %/K at a fixed code while ``UT`` rises by 0.33 %/K. The ladder's Gm, and with
it the cutoff, falls by about 0.12 %/K after the calibration, where a rail held as
a voltage moved it by +0.6 %/K.

Circuit
~~~~~~~

A PMOS-input five-transistor OTA compares ``vdac`` with ``vr``, the top of ``Rv``,
and drives the gate of an nMOS follower whose source is ``vr``, so ``vr`` equals
``vdac`` and the follower carries ``Iref``. A 1:1 pMOS mirror on ``vdd`` copies the
follower's drain current onto ``vtop``, the pMOS source of the reference inverter.
``vtop`` settles where one unit inverter at its switching point carries ``Iref``,
which is the rail that the ladder needs. The OTA's tail current (4 nA) comes from
``vref`` through a follower and a 100 MOhm rhigh, as in the regulator, so no part of
the block is self-biased and it needs no start-up circuit.

A 1 pF capacitor at the OTA's output sets the dominant pole of the loop. The
follower's source sees ``Rv`` in parallel with ``1 / gm`` of the follower, which
puts the second pole above 30 kHz.

``gm_ref`` is ``gm_ref_core`` with its loop closed. ``gm_ref_core`` has two more
pins, ``vfb`` (the OTA's feedback input) and ``vr``, so that the loop bench can open
the loop between them.

Ports
~~~~~

=========== ========= ===========================================================
Pin         Direction Function
=========== ========= ===========================================================
``vdac``    in        DAC voltage, 65 to 215 mV, a gate only
``vref``    in        bias reference, 0.6 V, a gate only
``vset``    out       switching point of the reference inverter, to the
                      regulator's ``vset``, a gate only
``vdd``     supply    1.08 to 1.32 V
``vss``     supply    ground and substrate
=========== ========= ===========================================================

Sizes
~~~~~

================= ==================== ==============================================
Device            Size                 Reason
================= ==================== ==============================================
bias follower     nMOS 1/10 um         source about 0.18 V below ``vref`` at 4 nA
bias resistor     rhigh 0.5 um x 31 mm 100 MOhm, 4 nA
tail mirror       pMOS 2/20 um, 1:1    4 nA tail
input pair        pMOS 2/20 um, bulk   0.35 mV sigma against 65 to 215 mV; the raised
                  on ``vdd``           Vsg keeps the tail high enough for the
                                       output at ss_0C code 127
load mirror       nMOS 0.5/100 um      as in the regulator
follower          nMOS 0.5/20 um       its Vgs keeps the OTA's output at least
                                       0.15 V above ``vss`` at ff_70C code 0 and
                                       0.15 V below the tail at ss_0C code 127
``Rv``            rhigh 0.5 um x 7 mm  22.9 MOhm at tt_27C: 5.9 nA at code 59
dominant pole     MIM 26 x 26 um       1 pF at the OTA's output
copy mirror       pMOS 2/20 um, 1:1    long, so ``vdd`` and ``vtop`` barely move
                                       the copy
reference         the ladder's unit    nMOS 2 x 0.6/120 um, pMOS 3/18 um,
inverter                               diode-connected
================= ==================== ==============================================

The block holds 13 MOS, 2 resistors and 1 capacitor. It draws the bias twice
(follower and tail, 8 nA at tt_27C) and ``Iref`` twice (follower and copy).

Measured figures
~~~~~~~~~~~~~~~~

All figures are from the schematic. The loop bench ``gm_ref``
(``bench/gm_ref/gm_ref_tb_loop.spice``) feeds ``vdac`` from a source at the code's
tap through 3 MOhm, loads ``vset`` with a pMOS gate like the regulator's input,
opens the loop between ``vr`` and ``vfb`` with 1 GH and 1 GF, and prints the
levels at the operating point and the loop gain. ``Iref`` is ``vr`` over a copy of
``Rv`` in the bench. The window is the least of the OTA output's distance from
``vss`` and from the tail. The row ``gm_ref_pm`` holds the phase margin to 45
degrees at codes 0 and 127 at every corner. Run it with
``signoff sim signoff/arum_gyre.toml gm_ref --corner CORNER --at code=0,127``.

The runs are on the tree of commit c4a242e.

============================ ========= ========= ========= ========= ========= =========
Figure                       tt_27C 0  tt_27C 127 ss_0C 0  ss_0C 127 ff_70C 0  ff_70C 127
============================ ========= ========= ========= ========= ========= =========
``Iref`` (nA)                2.85      9.40      2.14      7.06      4.22      13.84
``vr`` less ``vdac`` (mV)    -0.26     -1.82     -0.45     -1.88     +0.06     -1.86
``vset`` (V)                 0.2563    0.3226    0.2832    0.3363    0.2239    0.3141
``vtop`` (V)                 0.537     0.645     0.624     0.715     0.431     0.571
OTA output window (mV)       215       169       232       152       151       182
loop gain at dc (dB)         37.1      40.5      38.0      41.1      31.1      39.0
unity gain (kHz)             5.59      7.07      4.02      5.02      7.90      10.20
phase margin (deg)           76.4      75.6      78.7      78.4      74.7      72.4
============================ ========= ========= ========= ========= ========= =========

``vr`` sits up to 1.9 mV below ``vdac`` at code 127, 0.9 % of ``Iref``, from the
OTA's finite gain with its output far from the diode's level. The calibration takes
it out with the other static errors. ``vtop`` is the rail that the code asks for;
``vdd`` less ``vtop`` leaves the copy at least 0.36 V (ss_0C, code 127).

Settling, from the ``dac_settle`` bench (DAC and ``gm_ref`` on transistors, code
lines through 2 kOhm, a step every 400 us). ``vset`` has settled when it stays
within a tenth of its own step between codes 63 and 64 (0.41 to 0.69 mV a code) of
its value at the end of the step.

=============== ======== ======== ========
``vset`` step   tt_27C   ss_0C    ff_70C
=============== ======== ======== ========
code 0 to 127   132 us   196 us   96 us
code 127 to 0   153 us   269 us   88 us
code 0 to 64    112 us   182 us   90 us
=============== ======== ======== ========

A full-scale step is slew-limited at first: the 4 nA tail moves the 1 pF at the
OTA's output by about 4 mV/us, so the output needs about 60 us to cross its range.
The regulator's own steps, which include ``gm_ref``, are under Measured figures below.

Compensation
------------

The gain stage (nMOS, mirror and pass device) does not invert, so a Miller
capacitor from ``oa`` to ``vcore`` would be positive feedback. The Miller capacitor
(0.15 pF) therefore returns from ``vcore`` into the diode of the OTA's load mirror,
and the mirror inverts its current into ``oa``. A capacitor of 1.2 pF in series with
15 MOhm from ``oa`` to ground sets the dominant pole and puts a zero near 9 kHz,
about where the rail pole sits at light load. A 1 pF MIM capacitor decouples the
rail, beside the capacitance of the core's devices.

The sense node adds a pole at ``(gm_n + gm_p) / C``, with about 1 pF of the unit's
gates and the OTA's input gate. An estimate from the kit's device data puts it at
20 to 65 kHz, from ss_0C at code 0 to ff_70C at code 127, against a crossover of 5
to 12 kHz, and the higher feedback factor moves the crossover up against the
divider's. The margins below include both.

Ports
-----

=========== ========= ====================================================
Pin         Direction Function
=========== ========= ====================================================
``vset``    in        target, the reference inverter's switching point, a
                      gate only
``vref``    in        bias reference, 0.6 V, a gate only
``vcore``   out       core rail
``vdd``     supply    1.08 to 1.32 V
``vss``     supply    ground and substrate
=========== ========= ====================================================

``regulator`` is ``regulator_core`` with its loop closed. ``regulator_core`` has two
more pins, ``vfb`` (the OTA's feedback input) and ``sense`` (the sense inverter's
switching point), so that the loop bench can open the loop between them.

Sizes
-----

================ ==================== ============================================
Device           Size                 Reason
================ ==================== ============================================
bias follower    nMOS 1/10 um         source about 0.18 V below ``vref`` at 4 nA
bias resistor    rhigh 0.5 um x 31 mm 100 MOhm, 4 nA
tail mirror      pMOS 2/20 um, 1:1    4 nA tail
input pair       pMOS 4/10 um         weak inversion, Avt/sqrt(WL) = 0.35 mV, bulk
                                      on ``vdd`` for drain room at the lowest
                                      ``vset``, 0.22 V at ff_70C
load mirror      nMOS 0.5/100 um      Vgs about 0.13 V at ff_70C, above 4 Ut
gain nMOS        nMOS 0.5/66 um       keeps the OTA's gain at ff_70C and light
                                      load, with a small gate on ``oa``
pass mirror      pMOS 1/0.5 um        1:24, 9 nA in the diode at code 64
                 fingers              (tt_27C), in fingers, not one wide gate
sense inverter   the ladder's unit    nMOS 2 x 0.6/120 um, pMOS 3/18 um,
                                      diode-connected, equal to the reference
                                      inverter
bleed            8 x rhigh 1 MOhm     55 to 101 nA over the corners and codes
Miller capacitor MIM 10 x 10 um       0.15 pF, ``vcore`` to the mirror diode
dominant pole    MIM 28 x 28 um and   1.2 pF and 15 MOhm, zero near 9 kHz
                 rhigh 15 MOhm
decoupling       MIM 26 x 26 um       1 pF
================ ==================== ============================================

The regulator holds 13 MOS, 10 resistors and 3 capacitors.

Load used in the benches
------------------------

Every regulator bench loads ``vcore`` with the blocks that sit on it at the top
level: the ladder (the input OTA and five FDDTAs with their node capacitors), vcm_ref,
vcm_cal and the replica, with the reference divider that feeds the replica. The
ladder's inputs sit at vcm through 100 kOhm a side from a common-mode follower, and
its outputs carry 2 pF a side. The replica's lines are held at their settle levels by
kit buffers, as between trials and after done, and vcm_cal is powered while ``done``
is low. After done the reference divider is off, as in the chip. The top level's
wire loads are included.

This load draws 159 to 527 nA at ss_0C, 223 to 731 nA at tt_27C and 345 to
1,111 nA at ff_70C over codes 0 to 127 while the calibration runs
(``regulator_dc``). After done, vcm_cal is off and the draw at code 127 falls to
306, 437 and 680 nA.

Measured figures
----------------

All figures are from the schematic, with the FDDTA from its extracted layout, from
``signoff sim signoff/arum_gyre.toml BENCH --corner CORNER`` on the tree of commit
c4a242e.

Loop gain, from the ``regulator`` bench at codes 0 and 127. Each run measures the
loop twice, first with vcm_cal powered as during the calibration and then after
done, and prints both margins, so the row holds the worse one to 45 degrees.

======== ==== ================= ================= ================= ============
Corner   Code Phase margin      UGF               Gain at dc        Gain margin
======== ==== ================= ================= ================= ============
tt_27C   0    77.0 / 69.3 deg   6.72 / 8.55 kHz   42.2 / 44.2 dB    28.2 / 21.4
tt_27C   127  86.1 / 83.2 deg   6.96 / 8.82 kHz   40.8 / 43.1 dB    33.0 / 26.0
ss_0C    0    83.8 / 76.3 deg   5.11 / 6.73 kHz   43.6 / 45.6 dB    28.5 / 21.5
ss_0C    127  92.1 / 89.8 deg   5.03 / 6.47 kHz   42.6 / 44.5 dB    34.1 / 26.8
ff_70C   0    68.3 / 60.6 deg   8.88 / 10.94 kHz  39.1 / 41.0 dB    28.1 / 21.8
ff_70C   127  78.0 / 75.0 deg   9.65 / 11.96 kHz  36.1 / 39.3 dB    32.1 / 25.7
======== ==== ================= ================= ================= ============

The first figure of each pair is with vcm_cal powered, the second after done. The
worst margin is 60.6 degrees, at ff_70C and code 0 after done. With the rail held as
a voltage (the divider in the feedback) the worst was 51.4 degrees at ss_0C and
code 0 after done (CI run of e4f901d). That case is gone, because code 0 at ss_0C
now asks for 2.1 nA a unit inverter and the core draws 159 nA, where it drew 8 nA at
the old window's 0.40 V.

The bench feeds ``gm_ref`` from a source at the code's DAC level through 3 MOhm, in
place of the DAC, which drives only ``gm_ref``'s input gate and is no part of the
loop.

Dc levels and currents, from ``make regulator-dc``, which runs the ``regulator_dc``
bench at each corner with the DAC, ``gm_ref`` and the regulator on transistors.
``Iref`` is ``vr`` over a copy of ``Rv`` in the bench. The sense error is the
sense inverter's switching point less ``vset``, the loop's own error. The range ends
come from a second copy with its own core load, whose ``vset`` is 0.18 or 0.36 V
through 20 MOhm, beyond the 0.22 to 0.34 V that ``gm_ref`` gives. The own current is
the regulator's supply current less the core's current and the bleed. ``done``
rises at 3 ms, after code 127 has been read, and the shift is the rail's move at
code 127 when vcm_cal turns off.

============================ ========= ========= =========
Figure                       tt_27C    ss_0C     ff_70C
============================ ========= ========= =========
vdac at code 0               64.93 mV  64.94 mV  64.93 mV
vdac at code 127             214.86 mV 214.88 mV 214.82 mV
Iref at code 0               2.85 nA   2.14 nA   4.22 nA
Iref at code 64              6.14 nA   4.62 nA   9.05 nA
Iref at code 127             9.39 nA   7.06 nA   13.83 nA
vcore at code 0              0.50378 V 0.59349 V 0.40035 V
vcore at code 64             0.57847 V 0.65829 V 0.49219 V
vcore at code 127            0.62682 V 0.69977 V 0.55260 V
sense error at code 0        -0.51 mV  -0.49 mV  -0.75 mV
sense error at code 64       -0.91 mV  -0.78 mV  -1.48 mV
sense error at code 127      -1.20 mV  -0.98 mV  -2.07 mV
vcore at vset 0.18 V         0.4315 V  0.4667 V  0.3777 V
vcore at vset 0.36 V         0.7036 V  0.7541 V  0.6365 V
core current at code 0       223 nA    159 nA    345 nA
core current at code 64      479 nA    344 nA    732 nA
core current at code 127     731 nA    527 nA    1,111 nA
core current after done      437 nA    306 nA    680 nA
shift at done, code 127      0.53 mV   0.39 mV   1.03 mV
bleed at code 0              62.7 nA   55.6 nA   73.4 nA
bleed at code 127            78.0 nA   65.5 nA   101.3 nA
own current at code 0        23.0 nA   16.7 nA   35.1 nA
own current at code 64       37.2 nA   27.2 nA   56.2 nA
own current at code 127      51.1 nA   37.5 nA   76.8 nA
============================ ========= ========= =========

The sense error grows with the load, because ``oa`` must move with the pass current
and the OTA's finite gain turns that into an offset. A millivolt at the sense node is
about 2.5 % of the unit's current. The calibration takes the error out with the rest
of the rail's error; only its change with temperature remains, which the filter
bench's drift figures include.

Start-up and code steps, from the ``regulator_startup`` bench. ``vdd`` ramps from 0
in 100 us with ``vref`` present and code 64, and vcm_cal is powered throughout. The
settling time counts from the start of the ramp until ``vcore`` stays within 1 mV of
its final value (limit 1 ms). A code step has settled when ``vcore`` stays within
0.1 mV of its value 1 ms later; one code moves the rail by 0.6 to 1.9 mV. 64 to 96
is the largest step of the search, which the others bound. The settle phase of a
trial is 305 us.

============================ ========= ========= =========
Figure                       tt_27C    ss_0C     ff_70C
============================ ========= ========= =========
start-up settled             0.222 ms  0.366 ms  0.131 ms
code 64 to 96 settled        146 us    240 us    118 us
code 96 to 32 settled        153 us    261 us    151 us
code 32 to 127 settled       180 us    300 us    140 us
code 127 to 0 settled        273 us    288 us    182 us
``vset`` 64 to 96, to 0.04 mV 103 us    118 us    84 us
``vset`` 96 to 32, to 0.04 mV 103 us    174 us    101 us
============================ ========= ========= =========

Every step settles within the 305 us settle phase, the full-scale ones too. With the
rail held as a voltage the full-scale steps took up to 416 us (tt_27C, 127 to 0),
because each moved the rail by 300 mV and vcm followed slowly; the same steps now
move it by 80 to 150 mV.

Benches
-------

``regulator_tb_loop.spice`` opens the loop of a ``regulator_core`` between ``sense``
and ``vfb``. It reads ``regulator_core`` from ``netlist/regulator.spice`` with an
``.include``, since the deck holds no ``regulator`` instance of its own. For each of
the two states it runs these steps:

#. A transient from a supply ramp with the loop closed settles the circuit, 5 ms
   with vcm_cal powered, or 14 ms with ``done`` rising at 5 ms.
#. The last point of 80 nodes (the rail, the loop, the regulator's internal nodes,
   the ladder's node pairs, the replica's nodes, vcm_cal's stack and the reference
   divider's taps) becomes their ``.nodeset`` values through ``alterparam`` and
   ``reset``.
#. The break becomes a 1 GH inductor, which holds the dc loop, and a 1 GF capacitor,
   which brings in the test signal, and the operating point is solved from the
   nodesets.
#. The bench stops with an error, and prints no margin, if ``vdac`` is more than
   2 mV off its source, the sense inverter's switching point more than 10 mV off
   ``vset``, or the ladder's output common mode outside 0.3 to 0.6 of ``vcore``. A
   transient fallback leaves the rail near 0 V, so these checks catch it.
#. An ac run from 0.1 Hz to 10 MHz gives the loop gain ``-v(sense)/v(vfb)``.

``break_shift_mv`` is the rail at the operating point less the rail at the end of the
settling transient (below 0.001 mV everywhere). The margin is 180 degrees plus the
phase at the crossover, and a phase above 0 degrees there is counted from -360
degrees, so a loop whose phase has turned past -180 degrees fails instead of showing
a margin above 180 degrees. The bench also stops if the phase at 0.1 Hz is more than
30 degrees off 0, which would mean positive feedback at dc.

``regulator_tb_dc.spice`` and ``regulator_tb_startup_tran.spice`` start from a supply
ramp and take every level and current from the transient. They hold the core load
in a bench subcircuit, ``core_load``, and drive the DAC's code lines through 2 kOhm
with 10 ns edges in place of the kit buffers.

Planted fault
-------------

``tests/faults/regulator_rc_on_mirror_diode.patch`` returns the dominant-pole R-C
(``xca``) to the mirror diode ``dd`` in place of ``oa``. On a patched copy of the
tree of commit 7aebb76 the loop bench at code 0 gave these margins (the first with
vcm_cal powered, the second after done):

======== ==================
Corner   Code 0
======== ==================
tt_27C   38.0 / 20.3 deg
ss_0C    44.1 / 25.4 deg
ff_70C   32.4 / 15.8 deg
======== ==================

The row therefore fails at every corner through code 0. Code 127 was not run on the
patched copy.

Design failures
---------------

The first follower was 1 x 4 um with an input pair of 4 x 10 um. At ff_70C and
code 0 its Vgs was only 27 mV, so the OTA's output sat at 92 mV, where the load
mirror's output device leaves saturation. The loop gain fell from 37 dB to 14 dB
and ``vr`` sat 3.1 mV above ``vdac``, 5 % of ``Iref`` (``gm_ref`` bench). A
follower of 0.5 x 20 um lifts the output to 151 mV there, and a narrower input
pair (2 x 20 um) raises the tail by about 35 mV to keep room above the output at
ss_0C and code 127.

The first Miller capacitor went from ``oa`` to ``vcore``. The gain stage does not
invert, so the loop phase at the crossover was +112 degrees. The capacitor now
returns into the load mirror's diode.

With that capacitor alone (0.6 pF) the mirror's pole came out near twice the
crossover, since the mirror and the input pair carry the same current. At ss_0C and
code 0 the gain margin was 4 to 9 dB, a code step rang at about 10 kHz, and code
steps at ss_0C took 330 to 520 us. A plain capacitor at ``oa`` instead reached
45 degrees at ss_0C and code 0 only with a crossover near 3.5 kHz. The fix was a
small Miller capacitor (0.15 pF) and the series R-C at ``oa`` with its zero near the
light-load rail pole, together with a gain nMOS of small gate area (its gate is on
``oa``).

The pass device was first one gate of 32 um width. In the kit's model one 32 um
finger gave less current than a 16 um one, so the mirror ratio came out near 1.4
instead of 32. The pass device is now 24 fingers of 1 um.

With a 0.5/33 um gain nMOS (and a 1:32 mirror) the gain nMOS needs so little gate
voltage at ff_70C and a 0.2 V rail that ``oa`` pulled the load mirror's output device
towards triode. The loop gain at dc fell to 14.5 dB and the rail sat 16 mV high.
A 66 um gate and the 1:24 mirror bring that error to 6.7 mV.

The DAC's first thin-oxide switches leaked through their gates and put the rail
19 mV high. See the DAC note.

With the rail held as a voltage and the real load, the full-scale code steps
settled to 0.1 LSB in up to 416 us (tt_27C, 127 to 0), against the 305 us settle
phase. The tail followed vcm, which vcm_ref restores slowly at a low rail, through
the load's current and the loop's finite dc gain. With the rail set by a current
the same steps move the rail a third as far and settle within 300 us.

The rail was held as a voltage, twice the DAC's tap, so the inverters' current rose
by about 6 % in 10 K at a fixed code and the cutoff moved by +0.6 %/K after the
calibration (code 74 found at 27 C gave 219 Hz at 7 C and 279 Hz at 47 C). The
target is now a unit inverter's current from ``gm_ref``, and the feedback is a
sense inverter in place of the 2:1 divider's tap. See Transconductance reference above.

After the reference divider was switched off after done, the loop bench's operating
point after done failed at ss_0C and code 0 (gmin and source stepping failed, and the
transient fallback left the rail at 55 mV). The divider's taps, now at 0 V after
done, had no nodesets; with the taps and the divider's top among the nodesets the
operating point converges at every corner and code.

The loop bench first took the margin as 180 degrees plus the phase at the crossover.
On a test copy with the zero resistor returned to ``vcore`` the phase there was
+212 degrees, and the bench printed a margin of 392 degrees, which would pass. A
phase above 0 degrees at the crossover is now counted from -360 degrees, which gives
32 degrees for that copy.

Simulation traps
----------------

The full-supply operating point of the loaded loop bench converges by gmin stepping
while vcm_cal is powered, but after done it failed at tt_27C and code 0 and at ss_0C
at both codes. Gmin and source stepping then fail as well, and ngspice silently falls
back to a transient operating point of 10 us, which leaves the rail near 0 V. The
bench therefore settles the circuit in a transient and starts the operating point
from nodesets at its last values. Four things were found on the way:

- A second ``op`` does not start from the first one's solution. The first Newton
  iteration initialises the devices' junctions and ignores the previous solution, so
  only ``.nodeset`` values carry a settled state into the operating point, and
  ``alterparam`` with ``reset`` is the only way to set them from the deck itself.
- The nodesets must cover the regulator's internal nodes and vcm_cal's stack as well
  as the rail, the ladder and the replica. Without either group the operating point
  after done failed at ss_0C or at tt_27C.
- The settling transient must be long enough. After done at ss_0C the replica's
  output common mode still moves by about 8 mV/ms 10 ms into the run (0.25 V against
  0.15 V at the operating point), and the operating point failed from a 4 ms settle
  even with a nodeset on every node. It converged from 9 ms after done.
- With the DAC in the deck, its 761 nodes (with its own nodesets at 0.275 V on the
  tree) had no starts, and the operating point also failed at tt_27C and code 127.
  The bench uses a source in its place.

A failed operating point goes on as a transient one. In the dc bench at ss_0C this
once happened, and the DAC string then stayed 0.8 mV low at tap 0 for the whole
run, although the same string in a dc sweep divides exactly. The dc and start-up
benches therefore start from a supply ramp and need no operating point.

In ngspice's control language ``>`` in a ``let`` expression is read as an output
redirection, so the bench compares with ``gt``.

With the kit buffer cells on the code lines, ngspice stopped on timestep too small
at a code step at ff_70C, whatever the edge rate. The transient benches drive the
code lines through 2 kOhm instead.
