Core regulator
==============

The regulator holds the core rail ``vcore`` at twice ``vset``, so the DAC window
of 0.200 to 0.350 V gives a rail of 0.40 to 0.70 V (``0.40 V + code x 2.362 mV``).
It regulates from 0.2 to 0.75 V at every corner.

A PMOS-input five-transistor OTA compares ``vset`` with ``vcore / 2`` from a 2:1
divider on the rail. Its output ``oa`` drives an nMOS, and a pMOS mirror on ``vdd``
copies that nMOS current 24 times onto the PMOS pass device, so the pass gate is
referred to ``vdd`` and can shut the pass device at any code. The divider is eight
equal 1 MOhm units, so the ratio is exact, and it is also the rail's constant bleed
of 50 to 87 nA (tt_27C). The bleed keeps the pass device's gm up when the core draws
almost nothing, which is the case at ss_0C and code 0.

The OTA's tail current is set from ``vref``: an nMOS follower with its gate on
``vref`` puts about 0.42 V across a 100 MOhm rhigh resistor, and a 1:1 pMOS mirror
copies that 4 nA into the tail. There is no self-biased loop, so nothing needs a
start-up circuit.

Compensation
------------

The gain stage (nMOS, mirror and pass device) does not invert, so a Miller
capacitor from ``oa`` to ``vcore`` would be positive feedback. The Miller capacitor
(0.15 pF) therefore returns from ``vcore`` into the diode of the OTA's load mirror,
and the mirror inverts its current into ``oa``. A capacitor of 1.2 pF in series with
15 MOhm from ``oa`` to ground sets the dominant pole and puts a zero near 9 kHz,
about where the rail pole sits at light load. A 1 pF MIM capacitor decouples the
rail, beside the capacitance of the core's devices.

The Miller path lifts the rail pole most where the pass device's gain is highest,
at light load, and the zero holds the phase there. At heavy load the rail pole is
far out because the core's own conductance is high.

Ports
-----

=========== ========= ====================================================
Pin         Direction Function
=========== ========= ====================================================
``vset``    in        target, half the rail, a gate only
``vref``    in        bias reference, 0.6 V, a gate only
``vcore``   out       core rail
``vdd``     supply    1.08 to 1.32 V
``vss``     supply    ground and substrate
=========== ========= ====================================================

``regulator`` is ``regulator_core`` with its loop closed. ``regulator_core`` has two
more pins, ``vfb`` (the OTA's feedback input) and ``tap`` (the divider's middle),
so that the loop bench can open the loop between them.

Sizes
-----

================ ==================== ============================================
Device           Size                 Reason
================ ==================== ============================================
bias follower    nMOS 1/10 um         source about 0.18 V below ``vref`` at 4 nA
bias resistor    rhigh 0.5 um x 31 mm 100 MOhm, 4 nA
tail mirror      pMOS 2/20 um, 1:1    4 nA tail
input pair       pMOS 4/10 um         weak inversion, Avt/sqrt(WL) = 0.35 mV, bulk
                                      on ``vdd`` for drain room at ``vset`` = 0.1 V
load mirror      nMOS 0.5/100 um      Vgs about 0.13 V at ff_70C, above 4 Ut
gain nMOS        nMOS 0.5/66 um       keeps the OTA's gain at ff_70C and light
                                      load, with a small gate on ``oa``
pass mirror      pMOS 1/0.5 um        1:24, 9 nA in the diode at code 64
                 fingers              (tt_27C), in fingers, not one wide gate
divider          8 x rhigh 1 MOhm     exact 2:1 ratio, 50 nA bleed at 0.4 V
Miller capacitor MIM 10 x 10 um       0.15 pF, ``vcore`` to the mirror diode
dominant pole    MIM 28 x 28 um and   1.2 pF and 15 MOhm, zero near 9 kHz
                 rhigh 15 MOhm
decoupling       MIM 26 x 26 um       1 pF
================ ==================== ============================================

The regulator holds 10 MOS, 10 resistors and 3 capacitors.

Load used in the benches
------------------------

Every regulator bench loads ``vcore`` with the blocks that sit on it at the top
level: the ladder (the input OTA and five FDDTAs with their node capacitors), vcm_ref,
vcm_cal and the replica, with the reference divider that feeds the replica. The
ladder's inputs sit at vcm through 100 kOhm a side from a common-mode follower, and
its outputs carry 2 pF a side. The replica's lines are held at their settle levels by
kit buffers, as between trials and after done, and vcm_cal is powered while ``done``
is low. The top level's wire loads are included.

This load draws 8 to 517 nA at ss_0C, 60 to 1,236 nA at tt_27C and 338 to 2,429 nA at
ff_70C over codes 0 to 127 while the calibration runs. After done, vcm_cal is off and
the draw at code 127 falls to 301, 740 and 1,500 nA.

Earlier versions of these benches used 13 unit OTAs with their inputs tied to the
opposite outputs as a stand-in. That stand-in left out vcm_cal and the ladder's node
capacitors, and its margin at ss_0C and code 0 (56.9 degrees) is 3.8 degrees above
the real load's.

Measured figures
----------------

All figures are from the schematic, with the FDDTA from its extracted layout, and
the runs are ``signoff sim signoff/arum_gyre.toml BENCH --corner CORNER --samples 0``.

Loop gain, from the ``regulator`` bench at each code (``--at code=0`` or
``--at code=127``). Each run measures the loop twice, first with vcm_cal powered as
during the calibration and then after done, and prints both margins, so the row
holds the worse one to 45 degrees. The figures below are from the CI run of d11dd99
(``signoff run``), after the step string of refdiv was cut to 10 MOhm and vcm_cal
got its output switch and pull-down; an earlier round of the same runs took 15 to 26
CPU-seconds each.

======== ==== ================= ================= ================= ============
Corner   Code Phase margin      UGF               Gain at dc        Gain margin
======== ==== ================= ================= ================= ============
tt_27C   0    78.3 / 65.2 deg   6.68 / 8.10 kHz   43.2 / 45.3 dB    23.7 / 21.9
tt_27C   127  92.7 / 93.1 deg   4.77 / 5.85 kHz   36.8 / 39.5 dB    36.5 / 32.6
ss_0C    0    59.9 / 51.4 deg   6.74 / 6.89 kHz   51.9 / 54.3 dB    20.5 / 19.8
ss_0C    127  94.8 / 95.1 deg   3.57 / 4.49 kHz   40.1 / 42.0 dB    35.1 / 31.1
ff_70C   0    78.9 / 74.7 deg   7.35 / 9.20 kHz   37.1 / 38.9 dB    28.9 / 26.1
ff_70C   127  89.0 / 88.5 deg   6.64 / 7.93 kHz   28.4 / 33.1 dB    37.0 / 33.1
======== ==== ================= ================= ================= ============

The first figure of each pair is with vcm_cal powered, the second after done. The
worst margin is 51.4 degrees, at ss_0C and code 0 after done (53.1 before those
changes). At code 0 the state after done is the weaker one, because vcm_cal's
current, which moves the rail pole out, is then gone.

The same deck with the stand-in load (the previous version of the bench, run with
ngspice on the headers of the runs above) gave these margins:

======== ============ ============ ========================
Corner   Code 0       Code 127     UGF at code 0 and 127
======== ============ ============ ========================
tt_27C   72.1 deg     95.3 deg     9.15 and 6.03 kHz
ss_0C    56.9 deg     97.7 deg     8.61 and 4.63 kHz
ff_70C   79.5 deg     91.0 deg     9.71 and 8.44 kHz
======== ============ ============ ========================

At the crossings of ``bench/crossings/crossings.toml`` the loop bench gave 52.9 and
59.7 degrees at ss_0C_1v32 and 77.2 and 81.1 degrees at ff_70C_1v08, both at code 0.
The other crossings and codes were not run.

The bench replaces the DAC with a source at the code's level through the DAC's
output resistance. The DAC drives only the input pair's gate and is no part of the
loop. A run of the DAC alone (ac current into ``vset``) gave 2.8 and 3.2 MOhm at
tt_27C, 3.9 and 11.5 MOhm at ss_0C and 1.9 and 2.1 MOhm at ff_70C at codes 0 and
127, and the bench uses the ss_0C values at every corner. At ss_0C and code 0 the
margin after done is 53.21 degrees with 1 Ohm and 53.02 degrees with 12 MOhm.

Dc levels and currents, from ``make regulator-dc``, which runs the ``regulator_dc``
bench at each corner. The error is against ``0.40 V + code x 2.362 mV``. The range
ends come from a second copy with its own core load, whose ``vset`` is 0.1 or 0.375 V
through 3 MOhm. The own current is the regulator's supply current less the core's
current and the bleed. ``done`` rises at 3 ms, after code 127 has been read, and the
shift is the rail's move at code 127 when vcm_cal turns off.

============================ ========= ========= =========
Figure                       tt_27C    ss_0C     ff_70C
============================ ========= ========= =========
vcore at code 0              0.39972 V 0.39999 V 0.39837 V
vcore at code 64             0.54953 V 0.55040 V 0.54693 V
vcore at code 127            0.69648 V 0.69791 V 0.69158 V
error at code 0              -0.28 mV  -0.01 mV  -1.63 mV
error at code 64             -1.64 mV  -0.77 mV  -4.24 mV
error at code 127            -3.50 mV  -2.06 mV  -8.39 mV
error at 0.2 V               0.87 mV   0.53 mV   4.03 mV
error at 0.75 V              -4.05 mV  -2.43 mV  -10.11 mV
core current at code 0       60 nA     8 nA      338 nA
core current at code 64      362 nA    88 nA     1,069 nA
core current at code 127     1,236 nA  517 nA    2,429 nA
core current after done      740 nA    301 nA    1,500 nA
shift at done, code 127      0.89 mV   0.47 mV   2.75 mV
bleed at code 0              49.8 nA   37.5 nA   73.1 nA
bleed at code 127            86.7 nA   65.3 nA   126.8 nA
own current at code 0        12.9 nA   7.5 nA    30.4 nA
own current at code 64       25.9 nA   11.4 nA   60.9 nA
own current at code 127      62.6 nA   29.8 nA   116.8 nA
CPU                          103 s     139 s     133 s
============================ ========= ========= =========

The errors grow with the load, because ``oa`` must move with the pass current and
the OTA's finite gain turns that into an offset. With the real load the error at
code 127 is twice the stand-in's (-3.50 against -1.81 mV at tt_27C, -8.39 against
-3.85 mV at ff_70C). The calibration takes the error out with the rest of the rail
error, and ff_70C calibrates near the bottom of the window, where the error is
-1.6 mV.

Start-up and code steps, from the ``regulator_startup`` bench. ``vdd`` ramps from 0
in 100 us with ``vref`` present and code 64, and vcm_cal is powered throughout. The
settling time counts from the start of the ramp until ``vcore`` stays within 1 mV of
its final value (limit 1 ms). A code step is settled when ``vcore`` stays within
0.1 LSB (0.236 mV) of its value 1 ms later. The settle phase of a trial is 305 us.

============================ ========= ========= =========
Figure                       tt_27C    ss_0C     ff_70C
============================ ========= ========= =========
start-up settled             0.291 ms  0.368 ms  0.201 ms
code 64 to 127 settled       229 us    311 us    139 us
code 127 to 0 settled        416 us    372 us    252 us
``vset`` 64 to 127 settled   7.9 us    11.5 us   4.9 us
CPU                          93 s      93 s      80 s
============================ ========= ========= =========

The full-scale steps miss the 305 us settle phase at tt_27C (down) and ss_0C (both).
The rail is within 1 mV of its final value about 200 us after the step down at
tt_27C, and then creeps back from a 0.67 mV undershoot with vcm, which vcm_ref brings
down slowly at the low rail (vcm is still 19 mV high 250 us after the step). The tail
is the load's common mode seen through the loop's dc gain, not ringing. The
calibration steps by at most 32 codes, so these full-scale figures bound its case.
Steps of 8 to 32 codes were not run with this load.

Benches
-------

``regulator_tb_loop.spice`` opens the loop of a ``regulator_core`` between ``tap``
and ``vfb``. It reads ``regulator_core`` from ``netlist/regulator.spice`` with an
``.include``, since the deck holds no ``regulator`` instance of its own. For each of
the two states it runs these steps:

#. A transient from a supply ramp with the loop closed settles the circuit, 5 ms
   with vcm_cal powered, or 14 ms with ``done`` rising at 5 ms.
#. The last point of 75 nodes (the rail, the loop, the regulator's internal nodes,
   the ladder's node pairs, the replica's nodes and vcm_cal's stack) becomes their
   ``.nodeset`` values through ``alterparam`` and ``reset``.
#. The break becomes a 1 GH inductor, which holds the dc loop, and a 1 GF capacitor,
   which brings in the test signal, and the operating point is solved from the
   nodesets.
#. The bench stops with an error, and prints no margin, if ``vset`` is more than
   2 mV off its source, ``vcore`` more than 10 mV off twice ``vset``, or the ladder's
   output common mode outside 0.3 to 0.6 of ``vcore``. A transient fallback leaves
   the rail near 0 V, so these checks catch it.
#. An ac run from 0.1 Hz to 10 MHz gives the loop gain ``-v(tap)/v(vfb)``.

``break_shift_mv`` is the rail at the operating point less the rail at the end of the
settling transient (below 0.011 mV everywhere). The margin is 180 degrees plus the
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
(``xca``) to the mirror diode ``dd`` in place of ``oa``. On a patched copy the loop
bench gave these margins (the first with vcm_cal powered, the second after done):

======== ================== ==================
Corner   Code 0             Code 127
======== ================== ==================
tt_27C   26.1 / 11.1 deg    69.0 / 64.2 deg
ss_0C    0.4 / -4.1 deg     70.0 / 64.0 deg
ff_70C   49.6 / 37.0 deg    67.5 / 62.3 deg
======== ================== ==================

The row therefore fails at every corner through code 0. Code 127 keeps more than
60 degrees, because the load's conductance holds the rail pole far out there.

Design failures
---------------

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

With the real load the full-scale code steps settle to 0.1 LSB in up to 416 us
(tt_27C, 127 to 0), against the 305 us settle phase, while the stand-in settled
within 262 us. The tail follows vcm, which vcm_ref restores slowly at a low rail,
through the load's current and the loop's finite dc gain. This is not fixed: the
regulator and the load are unchanged, and the steps of the calibration (32 codes at
most) were not measured with this load.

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
