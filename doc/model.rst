Ladder model
============

The ladder model is a behavioural model of the FDDTA ladder in Python (package
``model``). It takes each block from its own transistor benches at the rail, builds
the ladder's state equations from them, and predicts the cutoff, the attenuation
at 500 Hz, the THD at 25 Hz against input amplitude, the input-referred noise and
the dynamic range. The model bench fits it at one corner and compares it with the
transistor ladder trimmed to the same cutoff.

State equations
---------------

With differential node voltages v1 to v5, the input pin v0 and floating node
capacitors C1 to C5, the input FDDTA's gates sit at vg = k v0 behind the input
divider, k = R2 / (R2 + 2 R1) = 6/11, and the ladder obeys

.. code-block:: text

   2 C1 dv1/dt = Gm (2 vg - v1 - v2) - 4 Go v1
   2 C2 dv2/dt = Gm (v1 - v3)      - 2 Go v2
   2 C3 dv3/dt = Gm (v2 - v4)      - 2 Go v3
   2 C4 dv4/dt = Gm (v3 - v5)      - 2 Go v4
   2 C5 dv5/dt = Gm (v4 - v5)      - 2 Go v5          vout = v5

In the model each block enters by its measured differential admittance
Y = G + sC, with the current into the p side less that into the n side: each
FDDTA is a three-port (ports pp/pn, np/nn and the output), and the input FDDTA
has both input ports on the gates, the second reversed. Stamping these onto the
nodes gives the equations above with every Gm and Go as measured, plus the
blocks' input conductance (gate tunnelling), their own capacitance on each node
and the small cross terms. The divider stamps 1/R1 between the pin and the gates
and 2/R2 across the gates (R1 5.0 and R2 12.0 MOhm, the drawn rhigh at its
typical sheet resistance). The source is 100 kOhm a side and node 5 carries the
2 pF a side output load, as in the ladder benches. The pole shift from finite
Gm/Go, from the input conductance and from the device capacitance follows from
these equations, and no correction factor is applied.

Each node's capacitance is the drawn capacitor at the corner, the devices and the
wire load. The drawn capacitors are the design's values (C1 44.20, C2 121.20,
C3 150.40, C4 121.20, C5 43.80 pF floating, each in two square halves), which
the model sizes with the kit's nominal cmim card (1.5 fF/um2, 40 aF/um) and then
evaluates with the area and perimeter capacitance measured at the corner. The
model never reads the capacitor sizes in the ladder netlist, so a slip there
shows as a disagreement with the transistors. The wire load is 20 fF of
``cparasitic`` a node side, scaled by the corner's factor.

The blocks are tabulated at vcm and with each port's common mode moved by
+-3 mV. The model first finds the common mode of every node where the blocks'
common-mode currents balance, then takes each block's admittance at the common
mode of its own ports. This matters because the ladder's nodes sit up to 3.6 mV
from vcm at ss_0C, and Gm falls by 1.2 to 1.5% for each mV of input common mode.

Each OTA's output current carries the third-order terms of a dc sweep over its
differential input u and output vo, fitted within 30 mV on both axes:

.. code-block:: text

   i = Gm u - Go vo + G3 u^3 + G21 u^2 vo + G12 u vo^2 + G03 vo^3

G3 dominates at tt_27C and ss_0C. At ff_70C, where the drain voltage is only
about 7 UT, G03 reaches 12% of G3. Under a signal the OTA's common-mode output
current also grows as the square of its differential input and output. That
current moves each node's common mode at twice the signal frequency, which
modulates every block's Gm and turns into a third harmonic. The model carries
this path, since it is as large as the cubic itself at ss_0C.

Noise
-----

The noise sources are each OTA's differential output current noise, fitted as
white plus flicker (A²/Hz = W + F/f) from a .noise of one OTA whose outputs are
held through noiseless 1 MOhm resistors, its input gate current noise from a
second .noise, and the thermal noise of the source resistors and the divider
(8 kT times each stamped conductance). Each source is
carried to the output through the state equations and referred to the input by
the signal transfer. The input-referred density is integrated from 1 to 250 Hz.
Both fits span 0.5 to 400 Hz. The input and output noise currents of one OTA
are taken as uncorrelated. The input noise current is at most 7% of the output
noise current in amplitude (ff_70C), so the error from this is small.

Predictions
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench name
     - How it is found
   * - Cutoff
     - ``model_cutoff_hz``
     - -3 dB against the 10 Hz gain, on the same 200-a-decade grid as the transistor .ac
   * - Cutoff error
     - ``cutoff_error_pct``
     - 100 \|model - transistors\| / transistors, at the same rail
   * - Attenuation at 500 Hz
     - ``model_atten500_db``
     - gain at 10 Hz less gain at 500 Hz
   * - THD at 25 Hz
     - ``model_thd_db``, ``model_thd_NNmv_db``
     - harmonic balance of the nonlinear equations (15 harmonics, 128 samples a period), harmonics 2 to 9, at 5 to 60 mV peak
   * - Peak input at 1% THD
     - ``model_amp_1pct_mv``
     - root of THD = -40 dB between the two amplitudes that bracket it
   * - Noise
     - ``model_noise_uvrms``
     - input-referred, 1 to 250 Hz
   * - Dynamic range
     - ``dr_db``
     - 20 log10 (peak at 1% THD / sqrt 2 / noise)

The harmonic balance feeds the nonlinear currents of the last solution back
through the linear equations until the node spectra move by less than 1e-12 of
the input peak. A solution that does not settle within 100 passes fails the bench,
as does a common-mode operating point that does not balance.

Model bench
-----------

The bench ``model`` (``bench/model/model_tb.py``) is a command bench. At one corner
it:

1. finds the rail at which the transistor ladder's gain falls by 3 dB from 10 to
   250 Hz, first on a 40 mV grid from 0.36 to 0.80 V, then by regula falsi to
   0.001 dB, with vcm_ref on the same rail;
2. runs the block benches at that rail: the OTA's admittance at five common-mode
   cases, its dc sweep over input and output, its two .noise runs, the FDDTA's
   admittance at seven cases, and two cmim capacitors and one ``cparasitic``;
3. runs the transistor ladder at that rail: its operating point, an .ac from 1 Hz
   to 1 kHz at 200 points a decade, a .noise, and 25 Hz tones at 20 and 60 mV peak;
4. builds the model and prints the figures of both.

The ladder's source senses vcm through a buffer, as in the filter bench, so the
input gates' tunnelling current does not load vcm_ref. The six FDDTAs, the
input one among them, come from their extracted layout, while the OTA of the
block benches, vcm_ref, the divider and the capacitors are schematic. The bench fails with a line saying why on a missing file, a failed
ngspice run, an ngspice error or missing vector in a log, an operating point that
fell back to a transient one, a value it cannot read, or a fit or solution that
did not converge.

To run it at one corner, or at the three corners with the comparison table on
the Model against transistors page, use:

.. code-block:: text

   signoff sim signoff/arum_gyre.toml model --corner tt_27C --samples 0
   make model

The model's tests (a Butterworth prototype, known cubics, a flat noise density,
the fits and bad inputs) run with ``make test`` in about a second and need no
ngspice.

Results
-------

The figures below come from ``make model`` on the tree of f30d3cd, with the input
divider. They were run
with ``signoff sim ... model --corner CORNER --samples 0``, with the FDDTAs
extracted and the rest schematic. Each transistor figure is from the ladder
alone, not the whole circuit. The full table, with the block parameters, is on
the Model against transistors page.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - tt_27C
     - ss_0C
     - ff_70C
   * - Rail for 250 Hz (V)
     - transistors
     - 0.5735
     - 0.6864
     - 0.4396
   * - Cutoff (Hz)
     - transistors / model
     - 249.98 / 250.10
     - 249.98 / 250.11
     - 249.98 / 250.07
   * - Cutoff error (%)
     - model
     - 0.048
     - 0.051
     - 0.036
   * - Attenuation at 500 Hz (dB)
     - transistors / model
     - 29.81 / 29.78
     - 30.08 / 30.06
     - 28.46 / 28.43
   * - THD at 20 mV peak (dB)
     - transistors / model
     - -63.80 / -63.65
     - -61.72 / -60.84
     - -71.79 / -72.33
   * - Peak at 1% THD (mV)
     - transistors / model
     - 80.6 / 76.8
     - 71.8 / 64.8
     - 131.1 / 136.1
   * - Noise (uVrms)
     - transistors / model
     - 41.27 / 41.47
     - 36.68 / 38.12
     - 50.02 / 48.62
   * - Dynamic range (dB)
     - model
     - 62.34
     - 61.59
     - 65.93
   * - Bench CPU (s)
     -
     - 49.5
     - 44.8
     - 43.3

These runs had the first input divider (2 + 5 + 2 MOhm). The CI run of 4328763, with
the divider as built (5 + 12 + 5 MOhm), gave cutoff errors of 0.037, 0.048 and
0.011 % and dynamic ranges of 62.2, 61.5 and 65.8 dB at tt_27C, ss_0C and ff_70C.

The specification asks for a dynamic range of 46 dB (stretch 52 dB) on the model
and for the model's cutoff to lie within 3% of the transistors'. Both are met at
the three corners. The transistors' peak at 1% THD is read on the straight line
through their two tones, so it is an interpolation, not a third simulation.

The model's noise is 3.9% high at ss_0C and 2.8% low at ff_70C, because the noise
is taken from one OTA at vcm while the ladder's blocks run a few mV away from it.

Not modelled
------------

- The replica's large-signal error and the cutoff that calibration would give.
  The bench trims the transistor ladder's own rail, not the replica's.
- The nodes' common-mode capacitance. The common mode is taken as quasi-static,
  which holds while its conductance (about 1 uS a node) is far above 2 w C.
- The noise's change with the common mode, and mismatch. The bench runs without
  samples.
- The divider's resistance at the corner. The model takes its typical values, and
  only the source's loading depends on them (under 0.1 dB of gain at ss_0C and
  ff_70C).

Planted fault
-------------

The fault ``ladder_c3_size`` draws both halves of C3 at the size of C2 (201.00 um
square in place of 223.90 um). The transistor ladder is then trimmed at a lower
rail, where the model on the design capacitors predicts about 10% less cutoff.
With the patch applied to a copy of the tree, the model bench gave a cutoff error
of 9.98% at tt_27C, 9.97% at ss_0C and 10.02% at ff_70C.

Design failures
---------------

**Model cutoff 3.9% off at ss_0C.** The first model took every block at vcm and
gave 259.6 Hz at ss_0C (2.9% low at ff_70C) against 250 Hz on the transistors.
The ladder's nodes settle where the blocks' common-mode currents balance, 1.8 to
3.6 mV above vcm at ss_0C, and the FDDTAs' Gm there is 3 to 5% lower than at vcm.
The blocks are now tabulated against each port's common mode, and the model
solves the nodes' common mode first. The error fell to 0.05% at every corner.

**vcm loaded in the ladder bench.** With the source returned to vcm_ref, as in
the ladder_ac bench, the model's node common modes at ff_70C were 1.3 mV off the
transistors'. The input OTA's gate tunnelling current (0.24 nA) flowed through
vcm_ref and pulled vcm down by 1.05 mV. The model bench now senses vcm through a
buffer, as the filter bench does, and the two agree within 0.01 mV.

**THD 3 to 4 dB optimistic.** With the cubic G3 alone, the model gave -59.3 dB at
20 mV against -56.2 dB on the transistors at tt_27C, and -58.9 against -54.9 dB at
ss_0C. The missing part was the common mode at twice the tone frequency, which
modulates Gm. With that path the model came within 0.4 dB at tt_27C and ss_0C but
was 1.5 dB pessimistic at ff_70C. The output-voltage terms of the sweep (G03 at
12% of G3 there) brought ff_70C to within 0.1 dB. At 60 mV peak the model's node
common mode at twice the tone frequency matched the transistors' within 3% at
tt_27C and ff_70C.
