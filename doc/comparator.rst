Comparator
==========

The comparator reads the sign of the replica's integrating capacitor once per
calibration trial. It is a StrongARM latch with a pMOS input pair, on vdd, followed
by buffers and a set-reset latch. A rising edge on ``clk`` makes a decision, and
``out`` holds it until the next rising edge: ``out = 1`` when ``in_p > in_n``.

Operation
---------

While ``clk`` is low, the tail, both drains of the input pair and both regenerative
nodes are held at vss, and the tail pMOS is off, so the circuit draws only leakage.
When ``clk`` rises the tail charges the pair's drains, the side with the lower gate
voltage charges faster, and the cross-coupled pairs regenerate. The regenerative
nodes drive two inverter chains, and these set or reset the output latch, which
then holds through the next low phase of ``clk``.

In calibration the logic raises ``cmp_clk`` at the start of cycle 74, at the same
edge that opens the chopper, and samples ``cmp`` at the edge that ends cycle 74.
The decision takes at most 0.19 us at any corner, even at the threshold, so ``cmp``
is valid 30 us before it is sampled.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 8 60

   * - Port
     - Dir
     - Use
   * - ``in_p``, ``in_n``
     - in
     - inputs, common mode 0.15 to 0.40 V, from the replica's cap_p and cap_n
   * - ``clk``
     - in
     - decision on the rising edge, 0 or vdd
   * - ``out``
     - out
     - 1 when in_p > in_n at the last rising edge of clk
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V, ground

Sizes
-----

The comparator holds 30 MOS, two 100 fF MIM capacitors and ten wire loads: 5 fF on
each latch node, 2 fF on each regenerative and buffer node, and 3 fF on the tail and
the clock inverter's output.

.. list-table::
   :header-rows: 1
   :widths: 24 22 54

   * - Element
     - Size
     - Reason
   * - input pair
     - pMOS 16/2
     - 32 um2 each, 0.4 mV sigma a device
   * - tail
     - pMOS 0.3/4
     - keeps the pair near weak inversion, where gm/I is high, so the latch's own
       offset counts less at the input
   * - tail reset
     - nMOS 0.5/0.13
     - no inverted channel under the idle pair, so its gate tunnelling
       conductance on each capacitor plate stays under 50 pS
   * - drain capacitors
     - 100 fF MIM each
     - the pair's inversion charge is drawn from the drains as the tail rises,
       which dipped them to -0.6 V without these and to -0.09 V with them
   * - regenerative pairs
     - pMOS 4/1, nMOS 2/1
     - 1 um long. Their offset, divided by the pair's gain, is part of the
       0.55 mV measured sigma
   * - first buffers
     - nMOS 0.3/1, pMOS 2/0.13
     - threshold 0.69 V at tt (0.55 to 0.85 V over the corners), because both
       regenerative nodes rise together before they split
   * - output latch
     - inverters 0.3/0.5, pull-downs 1/0.13
     - slow enough that the solver cannot settle it in its other state within
       one time step

Running the bench
-----------------

You measure the offset with::

   signoff sim signoff/arum_gyre.toml comparator_offset --corner tt_27C

The bench drives the inputs through 10 kOhm into a 9.96 pF MIM capacitor, as the
replica does, and ramps the difference from -5 to +5 mV and back in 400 us
while the comparator is clocked every 2 us. The offset is the threshold found from
the share of time the output is high on each ramp, which also averages decisions
that toggle near the threshold. The bench runs at an input common mode of 0.17 V
and then 0.34 V, and prints ``input_cm_v``, ``offset_mv``, ``hysteresis_mv``
(up-ramp threshold less down-ramp threshold), ``delay_us`` (clock edge to the first
output edge, at the threshold) and ``idle_current_na`` once for each. It tightens
ngspice's time-step control, for the reason given under What misses.

Measured figures
----------------

All figures are from the schematic with the command above, run on the tree of
commit 74e3448, with the wire loads of the regenerative and buffer nodes in place.

========== ======= ========= ============= ========= ===========
Corner     Input   Offset    Hysteresis    Delay     Idle
           cm      mV        mV            us        current nA
========== ======= ========= ============= ========= ===========
tt_27C     0.17 V  0.00      0.03          0.123     0.78
tt_27C     0.34 V  0.00      0.03          0.128     0.78
ss_0C      0.17 V  0.00      0.03          0.166     0.05
ss_0C      0.34 V  0.00      0.03          0.181     0.05
ff_70C     0.17 V  0.00      0.03          0.168     24.5
ff_70C     0.34 V  0.00      0.03          0.138     24.5
========== ======= ========= ============= ========= ===========

The hysteresis of 0.03 mV is below the ramp's step of 0.05 mV between two clocks,
so no memory of the previous decision shows. In the mismatch samples below it reads
0.03 or 0.08 mV, that is, one ramp step either way; the bench resolves no finer.

Over 8 mismatch samples at tt_27C the offset has a sigma of 0.55 mV at 0.17 V and
0.54 mV at 0.34 V (-0.65 to +0.97 mV), and no sample moves by more than 0.05 mV
between the two common modes. These come from::

   signoff sim signoff/arum_gyre.toml comparator_offset --corner tt_27C --samples 8

The idle current is leakage and gate tunnelling of the devices that hold full gate
voltage, because no device is biased between decisions. In the replica bench the
differential step on the floating capacitor from the decision and the opening of
the chopper together is 0.04 mV at tt_27C, 0.11 mV at ss_0C and 0.09 mV at ff_70C.

Design failures
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With -5 mV at the input the first cut decided 1 and stayed there.
     - A NOR latch on the regenerative nodes loaded them differently according to
       the state it held.
     - Inverters between the regenerative nodes and the latch.
   * - A NAND latch changed state within one 0.3 ns time step, with its inputs
       still.
     - The solver settled the bistable latch, whose nodes held a few fF, in its
       other state.
     - Cross-coupled inverters of 0.3/0.5 with nMOS pull-downs, and 5 fF of wire
       load on each latch node.
   * - The thin-oxide pair put up to 0.29 nS (ff_70C) of gate conductance on each
       capacitor plate, and a thick-oxide pair stopped the ff_70C run with "timestep
       too small".
     - With the tail floating between decisions the pair sits in weak inversion,
       and its channel tunnels.
     - A thin-oxide pair with its tail reset to vss between decisions.
   * - The pair's drains dipped to -0.6 V when the tail rose.
     - The inversion charge of the large pair came from the small drain nodes.
     - 100 fF on each drain.
   * - The offset bench stopped with "Timestep too small ... trouble with node
       in_p" at ss, 0 C and 1.32 V, at the 0.34 V common mode, 53 ns after the 156th
       clock edge, while the latch regenerated slowly.
     - The regenerative nodes, the buffers between them and the latch, the tail and
       the clock inverter's output had no wire load, only device capacitance.
     - 2 fF on each regenerative and buffer node and 3 fF on the tail and the clock
       inverter's output. The crossing runs to the end (328 CPU-s for both common
       modes), and the delay grows by 2 to 4 ns.
   * - The offset sigma was 1.5 mV over 8 mismatch samples (-3.8 to +1.8 mV).
     - A 0.5/0.13 tail drove the pair in strong inversion, with little gain
       before the latch fired.
     - A 0.3/4 tail.

What misses
-----------

With ngspice's default time-step control, 2 of 16 mismatch samples of the offset
bench stopped with "Timestep too small ... trouble with node in_p" during a
decision, one with the MIM capacitor on the inputs and one with a plain capacitor.
100 kOhm gate resistors inside the comparator only moved the stop to a later
decision. The bench therefore sets ``.option trtol=1``, which ran both samples to
the end. The replica bench keeps the default and has not stopped in any of its
runs, but a whole-circuit run that stops at ``cap_p`` or ``cap_n`` in cycle 74
points to the same solver trouble. At ss, 0 C and 1.32 V the bench stopped in the
same way, with trtol=1, until the comparator's internal nodes got their wire loads
(see Design failures); it now runs there to the end.

The idle current is 24.5 nA at ff_70C, all of it leakage and tunnelling.
