Calibration logic
=================

The calibration logic picks the 7-bit DAC code that sets the core rail ``vcore``.
After reset it lets the rail settle, then runs a successive-approximation search
from bit 6 down to bit 0. Each trial runs the replica Gm-C integrator through a
settle, a straight and a crossed phase, and the StrongARM comparator decides
whether the ramp crossed zero. A crossing means that Gm/C and the rail are too
high, so the trial bit is cleared. After the last decision the code is held and
the logic's clock is gated off.

The logic is ``rtl/cal_sar.sv``, synthesisable SystemVerilog. In SPICE it runs
in Icarus through the d_cosim model of ngspice, wrapped by ``netlist/cal_sar.spice``.

Ports
-----

``cross`` is a SystemVerilog keyword, so the module calls that line ``crossed``.
The subcircuit keeps the name ``cross``.

===================== ============== ========= =====================================
Module port           Subcircuit pin Direction Function
===================== ============== ========= =====================================
``clk``               ``clk``        in        bench clock, 32.768 kHz
``rst_n``             ``rst_n``      in        asynchronous reset, active low
``cmp``               ``cmp``        in        comparator result, 1 when the ramp crossed zero
``code[6:0]``         ``code0..6``   out       DAC code
``code_n[6:0]``       ``code_n0..6`` out       bitwise complement of ``code``
``settle``            ``settle``     out       replica settle switches
``settle_n``          ``settle_n``   out       complement of ``settle``
``straight``          ``straight``   out       replica straight switches
``straight_n``        ``straight_n`` out       complement of ``straight``
``crossed``           ``cross``      out       replica crossed switches
``crossed_n``         ``cross_n``    out       complement of ``cross``
``cmp_clk``           ``cmp_clk``    out       comparator clock
``done``              ``done``       out       search finished, code final
(none)                ``vdd``        supply    buffer supply, must sit at ``{vdd}``
(none)                ``vss``        supply    buffer ground, must be node 0
===================== ============== ========= =====================================

Sequence
--------

While ``rst_n`` is low, ``code`` is 64, ``settle`` is 1 and ``straight``,
``crossed``, ``cmp_clk`` and ``done`` are 0. The release of ``rst_n`` passes a
two-flop synchroniser. After it, the logic holds the settle state for exactly
64 cycles, then runs seven trials of 75 cycles each. The code under trial has its
trial bit set, so the first trial tests 64.

=========== ========== ============ =========== ===========
Trial cycle ``settle`` ``straight`` ``crossed`` ``cmp_clk``
=========== ========== ============ =========== ===========
0 to 9      1          0            0           0
10 to 41    0          1            0           0
42 to 73    0          0            1           0
74          0          0            0           1
=========== ========== ============ =========== ===========

``cmp`` is sampled by the rising clock edge that ends cycle 74. It must be valid
from shortly after ``cmp_clk`` rises until that edge. If ``cmp`` is 1 the trial
bit is cleared, and the next bit is set for the next trial. Note that
``straight`` falls and ``crossed`` rises on the same clock edge.

After the seventh decision the final code is held, ``done`` and ``settle`` are 1,
and ``straight``, ``crossed`` and ``cmp_clk`` are 0. A new reset restarts the
search from 64.

``done`` rises on the 591st rising clock edge after ``rst_n`` rises. Two edges
go to the synchroniser and 589 (64 + 7 x 75) to the search. From the release of
``rst_n`` that is 590 clock periods plus the time to the first rising edge,
18.005 ms to 18.036 ms at 32.768 kHz.

State encoding
--------------

============ ====== =================================================
Register     Bits   Contents
============ ====== =================================================
``phase``    2      0 wait, 1 trial, 2 final
``count``    7      cycle in the wait (0 to 63) or the trial (0 to 74)
``mask``     7      one-hot trial bit, 1000000 at reset, 0 when final
``code``     7      code under trial, final code after ``done``
switch lines 5      ``settle``, ``straight``, ``crossed``, ``cmp_clk``, ``done``
============ ====== =================================================

Every output is a flip-flop or the inverter of one. The switch lines are loaded
from the next state, so they never glitch, and the complements are inverters of
those flops.

Reset and clock gating
----------------------

``rst_n`` clears every register at once, without a clock. Its release is
synchronised by two flops on the free clock, whose output resets the search
registers. The search registers run on a gated clock. A latch that is transparent
while ``clk`` is low holds the enable, which is low in the final phase, and an
AND gate passes ``clk``. In synthesis (``SYNTHESIS`` defined) the kit's
``sg13g2_lgcp_1`` takes the place of that latch and gate. After ``done`` the
free clock still reaches the synchroniser flops and the clock gate, and nothing
else toggles.

A trial synthesis with Yosys (``synth``, ``dfflibmap`` and ``abc`` on the
typical 1.20 V library) mapped the logic to 31 flip-flops, one ``sg13g2_lgcp_1``
and 97 other cells, 2444 um2 of cell area.

Co-simulation wrapper
---------------------

The subcircuit buffers ``clk``, ``rst_n`` and ``cmp`` with ``sg13g2_buf_1``
before an ``adc_bridge`` at half of ``{vdd}``. The d_cosim instance has one input
vector and one output vector, in the order of the module's ports, with vectors
from bit 6 down. Every output leaves through a ``dac_bridge`` with 100 ps edges
from 0 to ``{vdd}`` and then through an ``sg13g2_buf_1`` on transistors, with an
estimated 10 fF ``cparasitic`` wire load. Because the bridge levels come from
``.param vdd``, the ``vdd`` pin must be driven at ``{vdd}``.

You must build the vvp file first (``make rtl``, which writes
``build/rtl/cal_sar.vvp``). Then every deck that uses the subcircuit defines the
model on its own, as follows::

    .model cal_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sar.vvp"]

The sign-off tool replaces ``$ROOT`` only in decks, so the model line cannot
live in the subcircuit.

Verification
------------

You can run the logic benches with ``make -s cal-logic-bench``. ``make cal-logic``
runs them and then the OpenROAD flow (see Calibration logic flow). The target builds
both benches from source with Icarus, runs them, and exits non-zero when a
simulation ends with an error or a result line is missing. A bench that finds
failures prints their count and ends normally, and the row judges that count.

``rtl/cal_sar_tb.sv`` checks the logic against a reference model of the search
and its timing. A comparator stand-in with true code T returns 1 when the code
is above T, and it drives ``cmp`` only from 200 ns after ``cmp_clk`` rises to
100 ns after it falls, with x outside that window. The bench runs every T from 0
to 127. It checks every output at every falling clock edge, the final code, the
edge of ``done``, that outputs move only on a rising clock edge or on reset, and
that no output and no gated-clock pulse moves after ``done``. It also asserts
reset in each phase of a search for four values of T, then checks a full search
from 64.

``rtl/cal_sar_reset_tb.sv`` starts from power-up with every register unknown and
``rst_n`` unknown for 2 us, then low. One instance has a free-running clock, the
other a clock held high until after release. The bench counts the output bits
that are ever x or z from 10 ns after ``rst_n`` falls until 700 cycles after
release, and fails when the count is above 0.

``bench/cal_sar/cal_sar_tb_cosim.spice`` (bench ``cal_sar_cosim``) runs the
wrapper alone at one corner, for example::

    make rtl
    signoff sim signoff/arum_gyre.toml cal_sar_cosim --corner tt_27C

Its clock and reset come through 1 kOhm with 5 ns edges. A behavioural stand-in
rebuilds the code from the buffered outputs and drives ``cmp`` through 1 kOhm for
a part of true code 58. Each output carries 2 fF for the switch gate that it
drives. ``vdd_current_na`` is the mean supply current over the ten clock periods
that start two periods after ``done``. ``cpu_s`` is the user and system time of
the ngspice process, printed by ``bench/cal_sar/cpu_time.sh``.

Results
-------

Both logic benches printed ``failures = 0`` and ``unknown_outputs = 0``. The
self-checking bench caught each of 12 hand-made faults in the RTL (wrong wait,
phase edges, comparator polarity, sampling cycle, reset values, synchroniser
depth, complement, clock gate and latch phase).

The co-simulation gave these figures, schematic, one run at each corner.

========= =========== ========== ================== =========
Corner    code_final  done_ms    vdd_current_na     cpu_s
========= =========== ========== ================== =========
tt_27C    58          18.021     2.94               142.6
ss_0C     58          18.021     0.374              130.5
ff_70C    58          18.021     86.4               147.1
========= =========== ========== ================== =========

``code_n_final`` was 69 at every corner. The CPU time depends on the load on
the machine, and a second run at tt_27C took 154.8 s. The current after ``done`` is mostly
buffer leakage. An operating point of one ``sg13g2_buf_1`` gave 75 pA to 96 pA at
tt_27C and 3.1 nA to 3.6 nA at ff_70C, depending on its input, and the wrapper
holds 25 of them.

Most of the CPU time is device evaluation at the clock edges, with about 60
accepted time points at each edge. A 2 ms run without the bridges and d_cosim
took two thirds of the time of the full wrapper. Changing ``trtol`` made no
difference.

Problems met
------------

``cross`` as a port name
    Icarus refused ``cross`` and ``cross_n`` in ``-g2012`` mode, because
    ``cross`` is a SystemVerilog keyword. The module ports are called ``crossed``
    and ``crossed_n``.

Double clock edges from a bridge window
    An ``adc_bridge`` with ``in_low`` below ``in_high`` passes an unknown state
    on each edge, and Icarus counted 0 to x and x to 1 as two rising edges. A
    test counter saw 8 edges for 4 clock pulses. The wrapper sets both thresholds
    to half of ``{vdd}``, which gave 4.

Printing the CPU time
    ngspice substitutes ``$`` words in a ``shell`` line and strips braces,
    quotes and the spaces around ``=``, so an inline ``awk`` or ``python3``
    command could not print ``cpu_s = N``. The deck calls
    ``bench/cal_sar/cpu_time.sh`` with ``$$``, the process id of ngspice. Its
    line appears above the measures in a plain ``ngspice -b`` log, because
    ngspice buffers its own output, but in its place under the sign-off tool.

Bench load cost
    With one small nMOS gate as the load on each output, the co-simulation took
    about 170 s of CPU time at tt_27C. A 2 fF ``cparasitic`` per output cut the
    PSP count from 122 to 100 devices, and the run to 143 s.
