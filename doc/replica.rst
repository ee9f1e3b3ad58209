Replica integrator and reference divider
========================================

The replica is a Gm-C integrator made of the unit OTA's two input inverters, so its
Gm follows the ladder's Gm at the same rail. In each calibration trial the
integrating capacitor is reset to -200 mV, the integrator takes a +16.3 mV
differential step for 64 cycles of the 32.768 kHz clock, and the comparator reads
the sign of what is left. The trial ends at zero when Gm over the ladder's 38.2 pF
per side is 4 wc, so ``cmp = 1`` means that Gm/C is high. The reference divider
(``refdiv``) makes the reset level and the three step voltages from vref, so the
decision does not depend on vref.

Trial
-----

The logic drives each line 0 or vdd through ``sg13g2_buf_1`` cells. The switches
that conduct in each phase are listed below.

============ ========== ================================================================
Phase        Cycles     Switches on
============ ========== ================================================================
settle       0 to 9     output short, cap_p to vss, cap_n to rst_hi, gates to vcm_cal,
                        both far plates to step_b
straight     10 to 41   out_p to cap_p, out_n to cap_n, far_p to step_a, far_n to step_c
crossed      42 to 73   out_p to cap_n, out_n to cap_p, far_p to step_c, far_n to step_a
hold         74         output short only, while the capacitor floats and the
                        comparator is clocked
============ ========== ================================================================

Swapping both the chopper and the step polarity at cycle 42 keeps the ramp in one
direction, while the OTA's offset and slow drift change sign and cancel. The swap
also cancels, to first order, the decay of the coupled step through the input
inverters' gate conductance (8 % over 32 cycles at ff_70C).

Ports
-----

.. list-table:: replica
   :header-rows: 1
   :widths: 14 8 60

   * - Port
     - Dir
     - Use
   * - ``rst_hi``
     - in
     - reset level for cap_n, 200 mV from refdiv
   * - ``step_a``, ``step_b``, ``step_c``
     - in
     - step taps from refdiv
   * - ``vcm``
     - in
     - input bias from vcm_cal (see the replica common-mode source note)
   * - ``settle``, ``settle_n``
     - in
     - settle line and its complement, 0 or vdd
   * - ``straight``, ``straight_n``
     - in
     - straight chopper line and its complement
   * - ``cross``, ``cross_n``
     - in
     - crossed chopper line and its complement
   * - ``cap_p``, ``cap_n``
     - out
     - plates of the integrating capacitor, to the comparator inputs
   * - ``vcore``, ``vss``
     - supply
     - core rail and ground

``straight_n`` and ``cross_n`` gate the hold short: both are high only outside the
two integrating phases.

.. list-table:: refdiv
   :header-rows: 1
   :widths: 14 8 60

   * - Port
     - Dir
     - Use
   * - ``vref``
     - in
     - 0.6 V reference
   * - ``rst_hi``
     - out
     - 200.0 mV, Thevenin 2.3 MOhm at tt
   * - ``step_a``, ``step_b``, ``step_c``
     - out
     - 36.9, 28.4 and 20.0 mV, so step_a - step_c = 16.87 mV; step_b Thevenin
       0.45 MOhm at tt
   * - ``vss``
     - supply
     - ground, also the bulk of every resistor

Sizes
-----

The replica holds 69 MOS (4 thick-oxide), four MIM capacitors and four wire loads.
refdiv holds 55 rhigh segments.

.. list-table::
   :header-rows: 1
   :widths: 24 26 50

   * - Element
     - Size
     - Reason
   * - input inverters
     - nMOS 2 x 0.6/120, pMOS 3/18
     - the unit OTA's devices, so Gm tracks the ladder
   * - common-mode inverters, four
     - nMOS 8/16 thick oxide, pMOS 8 x 0.75/9
     - no gate tunnelling on the outputs, and an output common mode near 0.55 vcore
   * - tunnelling compensation
     - 5 x 24/0.13 pMOS on each gate, source, drain and bulk on vcore
     - returns the input inverter's gate current, so the gates drift by 0.5 mV or
       less over a trial (four left -1.6 mV at ff_70C, six +2.5 mV)
   * - integrating capacitor
     - 2 x 9.81 pF, opposite orientation
     - sized by simulation for a balance at the target at tt
   * - coupling capacitors
     - 20.0 pF each, top plate on the gate
     - attenuation 0.93 to 0.94 against about 1.4 pF of gate
   * - switches, 19
     - nMOS 0.3/0.13
     - full gate drive at every node (all below 0.5 V), without dummies
   * - refdiv reset string
     - 12 x 875 kOhm, 0.5 um wide
     - rst_hi one third up, exact by equal segments
   * - refdiv step string
     - 10 MOhm, 2 um wide, step section 8 um wide
     - separate from the reset string; low enough that the far plates' kick from a
       code step has settled by the end of settle; under 0.1 % sigma on the step

The common-mode inverters run at 1/23 of the input gm at tt, 1/52 at ss_0C and 1/8
at ff_70C. Their thick-oxide nMOS is weak, so the output common mode stays near
0.55 vcore at every corner, which is where the input inverters' output conductance
is lowest at ff_70C.

The integrating capacitor is larger than 19.1 pF less the parasitics. The output
nodes' own capacitance is held at zero difference in settle and joins the
capacitor at cycle 10, and at the swap it joins the other plate, so at the balance
point it counts against the reset charge rather than with it. The value was therefore set so
that the trial balances at the ladder's target at tt.

Each switch has its gate on a kit buffer, so the off switches see a gate-source
voltage of 0 V or less. The switch from cap_p to vss is a tee whose middle node is
held at rst_hi while the trial runs. A single switch there, at 0 V gate-source,
leaks 126 pA at ff_70C.

Running the bench
-----------------

You run one trial, a repeat and the small-signal integrator at one rail with::

   signoff sim signoff/arum_gyre.toml replica_ramp --corner tt_27C --at rail=0.563

Without ``--at`` the bench runs at 0.55 V. ``make replica`` runs 0.40, 0.55 and
0.70 V at the three corners and 8 mismatch samples at tt, and writes the table in
``doc/replica_ramp.rst``.

The bench prints the following figures.

.. list-table::
   :header-rows: 1
   :widths: 22 60

   * - Figure
     - Meaning
   * - ``reset_mv``
     - cap_p - cap_n at the end of cycle 9
   * - ``settle_current_na``
     - replica vcore current, mean over cycles 5 to 9
   * - ``ramp_mv``, ``end_mv``
     - change over the 64 cycles, and cap_p - cap_n at the end of cycle 73
   * - ``ideal_mv``, ``ramp_error_pct``
     - ramp from the small-signal Gm/C and the chopped gate step, and the ramp's
       departure from it
   * - ``cmp_out``, ``cmp_out2``
     - comparator output at the end of cycle 74, first and second trial
   * - ``step_mv``, ``tap_mv``, ``atten``
     - differential step at the gates, at the taps, and the coupling attenuation
   * - ``gate_drift_mv``
     - change of the gates' common mode over the integration
   * - ``gm_ns``, ``cside_pf``, ``gout_ns``
     - small-signal Gm, capacitance and conductance per side
   * - ``cal_error_pct``
     - Gm at which the trial would balance, against 4 wc times 38.2 pF at the
       corner's capacitor value, valid near the balance rail only

Measured figures
----------------

All figures are from the schematic. The balance rows below date from the first
landing, before the unit inverter was doubled (review table, L3), when the bench
took a code of the rail's voltage window (``vcore = 0.40 V + code x 2.362 mV``, so
code 69 is 0.563 V, 116 is 0.674 V and 5 is 0.412 V); they were not rerun. The
current figures at three rails a corner are in the replica ramp figures.

============= ===== ======== ======= ======== ======== ===== ====== =========
Corner        Code  reset mV end mV  cmp_out  atten    gm nS gout nS cal error
============= ===== ======== ======= ======== ======== ===== ====== =========
tt_27C        69    -199.97  3.27    1        0.9663   122.2 0.33   +0.08 %
ss_0C         116   -199.98  -13.46  0        0.9702   122.7 0.25   +0.12 %
ff_70C        5     -199.78  5.88    1        0.9599   106.6 0.80   -4.55 %
============= ===== ======== ======= ======== ======== ===== ====== =========

The coupling attenuation spreads by +0.4 % and -0.7 % about tt. The replica draws
6.2 nA from vcore in settle at tt (code 69). refdiv now draws 118 nA from vref at
tt_27C and 174 nA at ff_70C (replica_ramp, schematic, with the 10 MOhm step string of
commit 6b59df6), against 72 and 107 nA before (see Design failures).
Over 8 mismatch samples at tt and code 69 the cal error has a sigma of 0.43 % and
the reset level a sigma of 0.41 mV (``make replica``). A second trial repeats the
reset to 0.1 mV, and the end to 0.2 mV at tt_27C and 0.8 mV at ff_70C.

The ramp is 7 to 14 % above the ideal at the balance codes, because the ideal
leaves out the charge sharing described under Sizes and the output conductance,
which is 0.33 nS at tt and 0.8 nS at ff_70C. The capacitor value absorbs the tt
part. The ff_70C trial therefore balances 4.6 % below the ladder's Gm target, so
the calibrated cutoff at ff_70C is about 4.6 % low. The Gm slope between codes 0 and 5
puts that balance near code 3.

Design failures
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first cut balanced 17 % low at tt.
     - Thin-oxide common-mode inverters at 1/8 of the input gm (nMOS 16 x 0.15/60)
       tunnel 2.7 nS each from the outputs, 6 nS at ff_70C, a leak across the
       capacitor through a one-sided ramp.
     - Thick-oxide nMOS in the common-mode inverters.
   * - With a 40/8 thick-oxide nMOS the ff_70C trial balanced 11 % low.
     - The strong nMOS put the output common mode at 0.185 V (0.43 vcore), where the
       input inverters' output conductance is 1.5 nS at ff_70C.
     - A weak 8/16 nMOS, for a common mode near 0.55 vcore (0.8 nS).
   * - The gates' common mode drifted during the integration.
     - The input nMOS draw 26 pA (tt) to 91 pA (ff_70C) of gate current from each
       floating gate, and Gm moves 1.4 % a mV of input common mode.
     - Minimum-length pMOS overlaps on each gate. The drift is now 0.17 mV at tt
       and 1.3 mV at ff_70C over a trial.
   * - The end moved by 1.7 mV from the first trial to the second, and vcm rose by
       1.1 mV over four trials.
     - refdiv had one string. The reset draws about 2 pC from rst_hi at each settle,
       which moved step_b by 20 mV, and the far plates and the held gates carried it
       into vcm.
     - Separate reset and step strings. vcm now moves 0.1 mV over four trials.
   * - In the whole circuit the gates' common mode fell by up to 4.6 mV within 20 us
       after the settle phase ended, more after a larger code step (ss_0C, trial 2,
       64 to 96), so the ramp ran at a Gm up to 6 % low.
     - The code step moves vcm_cal and the held gates by up to 46 mV at the start of
       settle. The coupling capacitors carry that onto the far plates, which sit on
       step_b, a 1.8 MOhm tap of a 40 MOhm string, and step_b was still 3.5 mV high
       at the end of settle. Once the gates floated, step_b's relaxation took them
       down with it. Found with replica_ramp and a rail step from code 64 to 96 at
       the start of settle (a scratch copy of the deck, not kept as a bench).
     - A step string of 10 MOhm (step_b Thevenin 0.45 MOhm at tt), with the taps kept
       at the same voltages. In the same scratch run the gates now fall 0.02 mV
       after settle, against 3.1 mV before.
   * - The small-signal run gave wrong Gm and conductance with mismatch.
     - Floating gates and the integrator's own offset set the operating point.
     - Bias tees in the bench hold the gates at vcm and the output at zero.

What misses
-----------

The ff_70C trial balances 4.6 % low and leaves the calibration near code 3, close to
the bottom of the DAC window. The large signal is the cause: at 0.43 V the -200 mV
reset starts each output 95 mV from the common mode, at the edge of saturation. The
same bench was run with a refdiv whose rst_hi sits two segments up (100 mV) and
whose step section is half as long (8.4 mV at the taps). At codes 69, 116 and 11
the cal error was then -0.9 % at tt_27C, -1.1 % at ss_0C and -1.7 % at ff_70C,
against +0.1 %, +0.1 % and -3.8 % with the 200 mV reset, so the ff_70C trial moved
to within 0.8 % of tt. The comparator's offset would then weigh twice as much
against the reset.

The hold short adds one switch pair on ``straight_n`` and ``cross_n``. Without it
the open outputs part by 100 mV during cycle 74 at tt, and the end of the next
trial moved by 0.07 mV, so it is kept for the idle point rather than for the
figures.
