Rail DAC
========

The DAC sets ``vset``, the regulator's target, which is half the core rail. It is
a resistor string of 508 units from ``vref`` to ``vss`` and a binary tree of
thick-oxide nMOS switches that connects one of 128 taps to ``vset``. The taps
start at 169 1/3 units above ``vss``, so the transfer is

``vset = vref x (169 1/3 + code) / 508``,

which is 0.200 V at code 0 and 1.1811 mV a step with ``vref`` at 0.6 V.

The 127 units between the taps are equal rhigh units of 1 x 16 um. The bottom
section (169 1/3 units) and the top section (211 2/3 units) are built of double
units, 0.5 um wide, which are two units in one device. A rhigh value is a sheet
part, which follows the process corner, plus a head part at the contacts, which
scales with 1/w and does not follow the corner. A device tracks the unit at every
corner and temperature only if both of its parts are the same multiple of the
unit's. At 0.5 x 14.61 um both parts are twice the unit's, so each tap stays a fixed
fraction of ``vref`` whatever the sheet resistance, the head resistance or the
temperature. The fractional ends are single devices of the same kind, 4/3 of a
unit at the bottom (0.75 um wide) and 5/3 of a unit at the top (0.6 um wide). Their
lengths also take back the sheet that the doubles carry above two units, because
14.61 um is the nearest 5 nm grid point to the exact 14.609 um.

The tree has one level for each code bit. Level k holds one switch for each of
its inputs, gated by ``code<k>`` or ``code_n<k>``, so exactly one path of seven
switches is on. Every node of the tree stays tied to some tap, whatever the code,
so no node floats after a code change. The load is a gate of the regulator's input
pair, which draws no dc current, so the on resistance of the path only sets the
settling time. No network of switches driven by the code lines and their
complements selects 128 taps with fewer than the tree's 254 switches.

The netlist sets start values (``.nodeset``) on the 126 inner tree nodes. They only
steer the simulator's first matrix ordering (see the last entry under Design
failures) and do not move the solution.

Ports
-----

========================== ========= ===============================================
Pin                        Direction Function
========================== ========= ===============================================
``vref``                   in        string reference, 0.6 V, loaded with 50 nA
``code0`` .. ``code6``     in        code, ``code0`` is the LSB, 0 or ``vdd``
``code_n0`` .. ``code_n6`` in        complement of the code, 0 or ``vdd``
``vset``                   out       tap voltage, to the regulator's ``vset``
``vss``                    supply    ground and substrate
========================== ========= ===============================================

The code lines must swing the full ``vdd``. In the chip they come from kit buffers
(``sg13g2_buf_1``) on ``vdd``.

Sizes
-----

============== ================== ==================================================
Device         Size               Reason
============== ================== ==================================================
string unit    rhigh 1 x 16 um    23.8 kOhm, so 508 units make 12 MOhm and 50 nA,
                                  and 16 um2 keeps the unit's mismatch near 1 %
double unit    rhigh 0.5 x 14.61  two units, heads and sheet both twice the unit's
               um
4/3 unit       rhigh 0.75 x 15.36 heads 4/3 of the unit's, 0.18 um short for the
               um                 excess sheet of the 84 doubles
5/3 unit       rhigh 0.6 x 14.905 heads 5/3 of the unit's, 0.17 um short for the
               um                 excess sheet of the 105 doubles
switch         hv nMOS 0.5/0.45   no gate tunnelling, and 1.1 MOhm on at ss_0C
                                  with 0.35 V at the source
============== ================== ==================================================

The bottom section holds the 4/3 unit and 84 doubles, and the top section 105
doubles and the 5/3 unit. The DAC holds 318 resistors and 254 MOS.

The doubles hold 0.21 um2 of rhigh for each square against 0.92 um2 for the unit,
so the end sections match about half as well as a string of units. Their width
also differs from the unit's, so a width bias between 0.5 um and 1 um resistors,
which the kit's corners do not model, moves the taps. An estimate from the
effective widths (0.42 um and 0.92 um) gives 1.3 % between doubles and units for
10 nm of bias, which moves ``vset`` by about 0.5 LSB at code 0 and 0.7 LSB at
code 127. The calibration takes out both like any other rail error.

Measured figures
----------------

All figures are from the schematic, with the netlists of commit 9f079ec and this
DAC. The dc figures come from the ``dac_dc`` bench (``bench/dac/dac_tb_dc.spice``),
which sweeps all 128 codes with the DAC loaded by the regulator and the regulator
by 13 unit OTAs. Run it with
``signoff sim signoff/arum_gyre.toml dac_dc --corner CORNER``. INL is taken against
``vref x (1/3 + code x 1.9683e-3)`` and DNL against one step of
``vref x 1.9683e-3``.

====================== ========= ========= ========= ==========================
Figure                 tt_27C    ss_0C     ff_70C    tt_27C, 2 mismatch samples
====================== ========= ========= ========= ==========================
INL, worst (LSB)       0.015     0.015     0.017     0.22 and 0.38
DNL, worst (LSB)       0.0004    0.0002    0.0020    0.030 and 0.033
vset at code 0 (V)     0.199986  0.199988  0.199984  0.20006 to 0.20033
vset at code 127 (V)   0.349973  0.349981  0.349961  0.34975 to 0.35024
vref current (nA)      49.6      37.4      72.9      48.9 to 49.0
====================== ========= ========= ========= ==========================

The INL of 0.015 LSB without mismatch is the difference between 1/508 and the
constant 1.9683e-3, which gives 0.013 LSB at code 127. Against the string of
513 single units that the DAC had before (commit 9f079ec, same bench), ``vset``
moved by less than 0.6 uV (0.0005 LSB) at code 0 and code 127 at all three
corners. With mismatch the INL is mostly the offset of tap 0, and that offset is
taken out by the calibration. The mismatch samples came from
``signoff sim signoff/arum_gyre.toml dac_dc --corner tt_27C --samples 2``. The same
two samples with the single-unit string (the deck of each sample with that DAC) gave
an INL of 0.11 and 0.32 LSB and ``vset`` at code 0 from 0.20009 to 0.20031 V.

The settling figures come from the ``dac_settle`` bench
(``bench/dac/dac_tb_settle_tran.spice``), run with
``signoff sim signoff/arum_gyre.toml dac_settle --corner CORNER``. It drives the
code lines through 2 kOhm with 10 ns edges, with the regulator and 13 unit OTAs
on the DAC, and steps the code every 400 us. A step has settled when ``vset``
stays within 0.1 LSB (0.1181 mV) of its value at the end of the step. The limit is
305 us (10 cycles of 32.768 kHz).

=============== ======== ======== ========
Step            tt_27C   ss_0C    ff_70C
=============== ======== ======== ========
code 0 to 127   8.9 us   12.6 us  5.4 us
code 127 to 0   8.7 us   11.7 us  5.2 us
code 0 to 64    8.0 us   10.7 us  4.9 us
code 64 to 63   5.1 us   6.4 us   3.3 us
code 63 to 64   5.2 us   6.5 us   3.5 us
=============== ======== ======== ========

With the single-unit string the same bench gave 11.1 us and 14.9 us for the step
from code 0 to 127 at tt_27C and ss_0C. The doubles have less area to the
substrate than the units they replace, which lowers the string's capacitance.

Simulation cost
---------------

The DAC was rebuilt to make the whole-circuit transients cheaper. The table
compares the ``dac_settle`` deck (2 ms of code steps) with the single-unit string
(commit 9f079ec) and with this DAC. Both decks are the one that ``signoff sim``
writes for ``dac_settle``, with the same regulator and OTAs and with ``rusage all``
added, and each pair ran one after the other with ngspice on one thread. The CPU
times are the user and system time of the ngspice process on a shared machine whose
load average stood between 6 and 12 on 8 cores, so the table gives the range of
three runs at tt_27C and four at ss_0C.

============================= ================ ================
Figure                        single units     this DAC
============================= ================ ================
DAC resistors                 513              318
DAC MOS                       254              254
circuit equations             6536             5369
fill-in at tt_27C             11107            8316
fill-in at ss_0C              24928            8529
CPU time at tt_27C (s)        44.7 to 47.2     40.8 to 42.8
CPU time at ss_0C (s)         68.8 to 76.0     38.3 to 56.0
============================= ================ ================

Within each pair the CPU time fell by 9 % at tt_27C and by 19 % to 44 % at ss_0C,
where the two smallest gains ran at a load average near 12. At ss_0C most of the
gain is in the matrix factorization, about 24 s before and 5 s after, which the
nodesets fixed. In trial runs of the same deck at tt_27C, taking out the tree cut
the load time by about 10 us an iteration for each switch, and lumping the end
sections about 2 us for each resistor removed. The 254 switches are now most of the
DAC's cost.

Design failures
---------------

The first tree used thin-oxide nMOS switches of 0.5/0.5 um. The kit's thin-oxide
models carry gate tunnelling, and one such switch with its gate at 1.2 V drew
50 pA at tt_27C and 255 pA at ff_70C (one-device bench). With 127 gates on at any
code, the current flowed into the string and lifted tap 0 from 0.200 V to
0.2094 V at tt_27C, which put the rail 19 mV high. The switches are now
thick-oxide nMOS (``sg13_hv_nmos``), whose gate current in the same bench was
below 1e-17 A. Their higher threshold costs on resistance, 1.1 MOhm at ss_0C, which
is harmless against the string.

The first cheaper string built each end section as one long rhigh segment 1 um
wide, with the length set for the section's resistance at a sheet resistance of
1275 Ohm/sq, between the corners. A segment carries the heads of one unit and the
sheet of 169 or 211, while the heads are 0.7 % of a unit at tt_27C and do not
follow the sheet's corner (1020 to 1700 Ohm/sq). In the ``dac_dc`` bench ``vset``
at code 127 moved by -0.094 LSB at ss_0C and +0.094 LSB at ff_70C, and the INL at
ff_70C was 0.110 LSB. More segments only shrink the error in proportion to the
heads they add, and the exact head count needs a device for every two units. The
end sections are now double units.

With the hv switches, a third of the CPU time of the settling deck at ss_0C went
into the matrix factorization, with 24928 fill-ins against 11107 at tt_27C. ngspice
orders its matrix at the zero start of the operating point, where every switch is
off. At ss_0C (0 C, slow nMOS) a tree node then has less conductance than the
absolute pivot threshold of 1e-13 S, and the ordering leaves the tree nodes to the
end. The fill-in did not depend on the code or the gate voltages, and in a DAC-only
deck it fell to about 7000 with ``rshunt=1e12`` or ``pivtol=1e-20`` among the
simulator options. The netlist now sets start values on the tree nodes, which hold
them through the first iterations, and the fill-in at ss_0C fell to 8529.
