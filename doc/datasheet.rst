arum-gyre datasheet
===================

arum-gyre is a fifth-order Butterworth low-pass filter with a 250 Hz cutoff for an
ECG channel in IHP SG13G2. You supply it with vdd (1.08 to 1.32 V), a 0.6 V
reference on vref and a 32.768 kHz clock, and release rst_n once vdd is valid.
About 18 ms after both rst_n is released and vref is up, done rises, the
calibration code is held on code[6:0], and the filter runs on its own regulated
core rail.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - vref
     - input
     - 0.6 V reference for the DAC, the reset and the step taps; the calibration
       waits until it is up
   * - clk
     - input
     - 32.768 kHz bench clock, through a kit input buffer
   * - rst_n
     - input
     - reset, active low; a release starts a calibration from code 64
   * - in_p, in_n
     - input
     - differential input around vcm, about 22 MOhm between the pins at tt_27C
       (input divider, Input conditions)
   * - out_p, out_n
     - output
     - differential output, 2 pF load a side
   * - vcm
     - output
     - input common-mode level, the ladder's switching point; a reference of
       several MOhm, so the preceding stage must sense it without drawing current
   * - done
     - output
     - high when the calibration has ended
   * - code[6:0]
     - output
     - calibration code; 0 or 127 means that the search ran out of range

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - vdd
     - 1.08 to 1.32 V
   * - Temperature
     - 0 to 70 C
   * - Temperature change after the calibration
     - up to 20 K either way within 0 to 70 C, for a cutoff within 230 to 270 Hz;
       a new reset calibrates again at the new temperature. A larger change can
       leave the band: calibrated at ss_0C and heated to 70 C, or calibrated at
       ff_70C and cooled to 0 C, the cutoff falls outside 230 to 270 Hz
   * - vref
     - 0.6 V, a source of 100 Ohm or less
   * - clk
     - 32.768 kHz, driven through 1 kOhm or less with edges of 5 ns or so
   * - Input signal
     - 20 mV peak differential for THD under -40 dB, on up to 20 mV of DC
       differential
   * - Input common mode
     - within 10 mV of vcm, for a passband gain within -9 to -3 dB at every
       corner; the source must follow vcm without loading it
   * - Source resistance
     - 100 kOhm a side in every figure below; the input divider loads it by 0.9 %
       at tt_27C (Input conditions)
   * - Output load
     - 2 pF a side

Power-up
--------

vdd must be up before the calibration can start, and vref and rst_n may then come
in either order. A detector on vdd holds the logic in reset until vref has passed
its rising threshold, so the search starts about 2 ms after the later of the two:
the release of rst_n, or vref passing the threshold (power-up note).

.. list-table::
   :header-rows: 1

   * - Condition
     - Requirement
   * - vdd
     - valid before rst_n is released
   * - vref
     - any time after vdd; it must settle within 1.9 ms of passing the detector's
       rising threshold (0.29 to 0.37 V over the corners), because the first
       trial's settle phase starts then
   * - rst_n
     - released at any time; a release before vref is up waits for vref
   * - vref falling below the falling threshold (0.21 to 0.27 V)
     - resets the logic; done falls and a new calibration starts once vref is
       back

With vref arriving 5 ms after rst_n is released (late_vref bench, tt_27C), the
search found code 59, the same as with vref from the start, and the cutoff was
251.6 Hz.

Operation
---------

After reset is released the logic waits 64 clock cycles, so the core rail can
settle, then runs seven successive-approximation trials of 75 cycles each on the
DAC code, starting from 64. Each trial is timed as below, in clock cycles from the
start of the trial.

.. list-table::
   :header-rows: 1

   * - Cycles
     - Phase
     - What happens
   * - 0 to 9
     - settle
     - The trial code is applied and the rail settles. The replica idles at its
       switching point with its gates on its own common-mode source, and its
       capacitor is reset to -200 mV.
   * - 10 to 41
     - integrate
     - The step taps couple +16.3 mV differential onto the replica's inputs.
   * - 42 to 73
     - integrate, chopped
     - The step and the output chopper swap together.
   * - 74
     - compare
     - The comparator fires once; a positive ramp means Gm/C is high and clears
       the trial bit.

done rises 591 clock edges after the release of rst_n (18.0 ms), two of them for
the reset synchroniser. The last decision and done change on the same edge, so
read code[6:0] a few cycles after done. The code then stays, and the logic's clock
is gated. A new reset restarts the search.

The code sets a current, not a voltage. The DAC gives
``vdac = vref x (55 + code) / 508`` (65 to 215 mV), an on-chip rhigh resistor of
22.9 MOhm (tt_27C) turns it into ``Iref``, and the regulator sets the core rail to
the level at which a unit inverter of the ladder, with its input at vcm, carries
``Iref``. The inverters' transconductance is then set by a current, so the cutoff
moves far less with temperature after the calibration than with the rail held as a
voltage (see Results below). Over the corners and codes the rail lies between
0.40 and 0.70 V.

While the calibration runs, the replica's own common-mode source draws about
0.1 to 0.7 uA from the core rail, and the replica's reference divider draws 88 to
174 nA from vref. Both are switched off when done rises. That kicks the rail up by
about 32 mV for a moment; it is back within 1.1 mV four clock cycles later and
settled within about 200 us. vcm dips by about 15 mV, is back within 1.2 mV after
0.5 ms and settles 0.3 mV above its level before done (typical transient at
tt_27C, schematic with the FDDTA extracted, on the tree of commit 7aebb76).

Results
-------

Every figure below is from a run on transistors with the FDDTA cores taken from
their extracted layout (capacitance only) and the other blocks from their
schematics, except the dynamic range, which is the model's. The filter and late
reference rows come from ``signoff sim signoff/arum_gyre.toml filter --corner CORNER
--samples 0`` and ``... late_vref --corner tt_27C`` run on the circuit of commit
cb9fc93, and the mismatch rows and the dynamic range from the CI run of 4328763
named in the README, which gives its figures for every row.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C
     - ss_0C
     - ff_70C
     - Limit
   * - Code found
     - 59
     - 98
     - 21
     -
   * - DAC voltage at that code (mV)
     - 134.6
     - 180.7
     - 89.8
     -
   * - Core rail after done (V)
     - 0.5743
     - 0.6826
     - 0.4369
     -
   * - Cutoff (Hz)
     - 251.6
     - 241.9
     - 244.9
     - 230 to 270
   * - Cutoff, 8 mismatch samples (Hz)
     - 249.4 to 255.3 (codes 56 to 62)
     -
     -
     - 230 to 270
   * - Cutoff 20 K off the corner, code held (Hz)
     - 257.7 at 7 C, 245.3 at 47 C
     - 236.2 at 20 C
     - 253.0 at 50 C
     - 230 to 270
   * - Cutoff drift with the code held (%/K)
     - -0.122 to -0.125
     - -0.119
     - -0.164
     -
   * - Attenuation at 500 Hz (dB)
     - 29.5
     - 31.4
     - 29.2
     - 25 or more
   * - THD, 20 mV peak at 25 Hz (dB)
     - -63.9
     - -61.8
     - -71.8
     - -40 or less
   * - THD, 20 mV peak on 20 mV DC (dB)
     - -48.6
     - -46.6
     - -57.4
     - -40 or less
   * - Gain at 25 Hz (dB)
     - -5.81
     - -5.23
     - -7.13
     - -9 to -3
   * - Gain at 25 Hz, input common mode 10 mV low / high (dB)
     - -4.54 / -6.96
     - -3.82 / -6.52
     - -6.01 / -8.16
     - -9 to -3
   * - Input-referred noise, 1 to 250 Hz (uVrms)
     - 41.9
     - 38.4
     - 50.7
     - 60 or less
   * - Calibration time after reset release (ms)
     - 18.0
     - 18.0
     - 18.0
     - 30 or less
   * - Power after calibration (uW)
     - 0.569
     - 0.458
     - 0.878
     - 1 or less
   * - Output offset, untrimmed (mV)
     - 0.0005
     - 0.0000
     - 0.0003
     -
   * - Output offset, 8 mismatch samples (mV)
     - -1.88 to 0.68
     -
     -
     -
   * - Code and cutoff with vref 5 ms after reset release
     - 59, 251.6 Hz
     -
     -
     - 230 to 270 Hz
   * - Reference detector, rising / falling threshold (V)
     - 0.338 / 0.268
     - 0.343 / 0.231
     - 0.289 / 0.252
     - rising 0.2 to 0.5
   * - Reference detector current at vref = 0.6 V (nA)
     - 0.10
     - 0.02
     - 2.41
     - 3 or less
   * - Dynamic range, model (dB)
     - 62.2
     - 61.5
     - 65.8
     - 46 or more

The noise comes from .noise on the held circuit, since ngspice has no periodic noise
analysis; the clocked parts are idle after done, so the estimate covers the filter in
use. The cutoff at ss_0C is low because the calibration settles there about 4 mV
below the rail at which the ladder alone gives 250 Hz (0.6864 V, model bench); the
replica's large-signal error differs between the corners by that much. Power is
vdd times the current of vdd and vref together, after done, when the replica's
reference divider is off. The specification limits power at tt_27C; the design
holds 1 uW at every corner.

The drift is the slope from the corner to each point 20 K away with the code held.
At tt_27C the two slopes are -0.122 %/K (to 7 C) and -0.125 %/K (to 47 C). The
cutoff falls with temperature because ``Iref`` rises by about 0.23 %/K with the
rhigh resistor while the inverters' Gm per unit current falls by about 0.33 %/K.
With the rail held as a voltage the same runs gave +0.6 %/K (218.5 and 278.7 Hz at
7 and 47 C for code 74, on the tree of commit a10f917).

Input conditions
----------------

The passband gain depends on where the input sits. The input stage is an inverter
whose gm follows its gate voltage (input stage note), so the gain falls by 0.11 to
0.14 dB for each mV that the input common mode rises above vcm. With the common
mode 10 mV low or high the 25 Hz gain stays within -9 to -3 dB at every corner
(Results). A DC differential input turns the input stage's small third-order term
into a second harmonic. With 20 mV of DC under a 20 mV peak tone THD is -46.6 dB
at ss_0C, the worst corner, so keep the DC differential input within 20 mV, or
remove it ahead of the filter.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Input common mode
     - within 10 mV of vcm
   * - DC differential input
     - 20 mV or less
   * - Differential input resistance
     - about 22 MOhm at tt_27C, 15 MOhm at ff_70C and 29 MOhm at ss_0C (divider
       legs of 5.0 MOhm and 12.0 MOhm at tt_27C; by hand calculation from the
       ladder netlist's segments and the kit's rhigh sheet at each corner)
   * - Input current a pin
     - the input gates' tunnelling current, up to about 0.25 nA at 70 C
   * - Source resistance
     - 100 kOhm a side in every figure; a source of Rs a side lowers the gain by
       the ratio Rin / (Rin + 2 Rs) against an ideal source
   * - Rejection of a 50 Hz common mode
     - about 38 dB (median of 24 mismatch samples at tt_27C, held circuit, with
       the first divider of 2 MOhm legs); the front end must supply the channel's
       rejection of mains common mode

The passband gain also spreads over the corners, from -5.23 dB (ss_0C) to
-7.13 dB (ff_70C) at 25 Hz, and a common mode 10 mV off vcm adds about 1.2 dB
either way. A system that needs a defined gain must trim it after the filter, over
a range of about 2 dB for the corners and +-1.4 dB for the input common mode.

Area
----

The FDDTA core is drawn (103.6 x 165.6 um, 17,152 um2), and the IP holds six of
them, the input FDDTA among them. The rest is not drawn yet. ``make area`` sums the
blocks' devices from the netlists, with margins for each device's diffusion,
spacing and contacts, the drawn FDDTA and the logic's core area from its flow, and
adds 30 % for wiring and spacing between blocks. On the tree of cb9fc93 it gave
647,700 um2 of blocks, and an estimate of 0.84 mm2 for the whole IP. The ladder
takes 433,000 um2 of that, mostly its 481 pF of node capacitors, and gm_ref and the
regulator each about 44,000 um2, mostly their 100 MOhm bias resistors.

Main curves
-----------

The calibrated responses at the three corners, the cutoff against temperature with
each corner's code held, and the noise density and the 25 Hz tone at tt_27C, are
from the same filter bench runs, drawn by ``bench/filter/plot_filter.py``
(``make datasheet-figures``). Each corner's drift line holds its own run, the held
runs 20 K away within 0 to 70 C, and the run 10 K above the corner, which at
ff_70C lies at 80 C, outside the operating range.

.. image:: figures/response.png

.. image:: figures/drift.png

.. image:: figures/noise.png

.. image:: figures/tone.png

THD against input comes from the model at each corner, drawn by
``bench/model/plot_thd.py`` (``make model``), with the transistor ladder's two tones
as points.

.. image:: figures/thd.png

The FDDTA core as drawn by layout/fddta.py (103.6 x 165.6 um):

.. image:: figures/fddta_layout.png
