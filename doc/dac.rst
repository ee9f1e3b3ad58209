Rail DAC
========

The DAC sets ``vdac``, the voltage that ``gm_ref`` turns into the unit inverter's
current. It is a resistor string of 508 units from ``vref`` to ``vss`` and a binary
tree of thick-oxide nMOS switches that connects one of 128 taps to ``vdac``. The taps
start at 55 units above ``vss``, so the transfer is

``vdac = vref x (55 + code) / 508``,

which is 64.96 mV at code 0 and 1.1811 mV a step with ``vref`` at 0.6 V, up to
214.96 mV at code 127. One code is 1.8 % of ``Iref`` at code 0 and 0.55 % at code
127.

The 127 units between the taps are equal rhigh units of 1 x 16 um. The bottom
section (55 units) is one unit and 27 double units, and the top section (326 units)
is 163 double units. A double unit is 0.5 um wide and two units in one device. A
rhigh value is a sheet part, which follows the process corner, plus a head part at
the contacts, which scales with 1/w and does not follow the corner. A device tracks
the unit at every corner and temperature only if both of its parts are the same
multiple of the unit's. At 0.5 x 14.61 um both parts are twice the unit's, so each
tap stays a fixed fraction of ``vref`` whatever the sheet resistance, the head
resistance or the temperature.

The tree has one level for each code bit. Level k holds one switch for each of
its inputs, gated by ``code<k>`` or ``code_n<k>``, so exactly one path of seven
switches is on. Every node of the tree stays tied to some tap, whatever the code,
so no node floats after a code change. The load is a gate of ``gm_ref``'s input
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
``vdac``                   out       tap voltage, to ``gm_ref``'s ``vdac``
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
switch         hv nMOS 0.5/0.45   no gate tunnelling; the taps sit 65 to 215 mV
                                  above ``vss``, where the switches conduct well
============== ================== ==================================================

The DAC holds 318 resistors and 254 MOS.

The doubles hold 0.21 um2 of rhigh for each square against 0.92 um2 for the unit,
so the end sections match about half as well as a string of units. Their width
also differs from the unit's, so a width bias between 0.5 um and 1 um resistors,
which the kit's corners do not model, moves the taps. The calibration takes out both
like any other error of ``Iref``.

Measured figures
----------------

All figures are from the schematic, on the tree of commit c4a242e. The dc figures
come from the ``dac_dc`` bench (``bench/dac/dac_tb_dc.spice``), which sweeps all 128
codes with the DAC loaded by ``gm_ref``. Run it with
``signoff sim signoff/arum_gyre.toml dac_dc --corner CORNER``. INL is taken against
``vref x (55 + code) / 508`` and DNL against one step of ``vref / 508``.

====================== ========= ========= =========
Figure                 tt_27C    ss_0C     ff_70C
====================== ========= ========= =========
INL, worst (LSB)       0.004     0.012     0.010
DNL, worst (LSB)       0.002     0.007     0.001
vdac at code 0 (mV)    64.960    64.959    64.963
vdac at code 127 (mV)  214.94    214.93    214.94
vref current (nA)      49.6      37.4      72.9
====================== ========= ========= =========

The mismatch samples of the string were not run with these taps. With the taps of
the earlier window (169 1/3 units below tap 0, same units and doubles) two samples
gave an INL of 0.22 and 0.38 LSB, mostly the offset of tap 0, which the calibration
takes out.

The settling figures come from the ``dac_settle`` bench
(``bench/dac/dac_tb_settle_tran.spice``), run with
``signoff sim signoff/arum_gyre.toml dac_settle --corner CORNER``. It drives the
code lines through 2 kOhm with 10 ns edges, with ``gm_ref`` on the DAC, and steps
the code every 400 us. A step has settled when ``vdac`` stays within 0.1 LSB
(0.1181 mV) of its value at the end of the step. The limit is 305 us (10 cycles of
32.768 kHz).

=============== ======== ======== ========
Step            tt_27C   ss_0C    ff_70C
=============== ======== ======== ========
code 0 to 127   6.6 us   9.7 us   44.4 us
code 127 to 0   4.7 us   6.5 us   3.1 us
code 0 to 64    5.3 us   7.6 us   5.0 us
code 64 to 63   2.0 us   4.2 us   1.5 us
code 63 to 64   2.3 us   4.0 us   0.8 us
=============== ======== ======== ========

At ff_70C the step from code 0 to 127 is slow because ``gm_ref``'s OTA slews: its
tail moves while the output crosses its range, and the input pair's gate charge
pulls ``vdac`` by up to 0.15 mV through the string for about 40 us. The same bench
gives ``vset``'s settling (see the transconductance reference in the regulator note).

Simulation cost
---------------

The DAC was rebuilt to make the whole-circuit transients cheaper, while it still set
the rail as a voltage with the taps of the earlier window. The table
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
