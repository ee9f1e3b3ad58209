arum-gyre datasheet
===================

arum-gyre is a fifth-order Butterworth low-pass filter with a 250 Hz cutoff for an
ECG channel in IHP SG13G2. You supply it with vdd (1.08 to 1.32 V), a 0.6 V
reference on vref and a 32.768 kHz clock, and release rst_n once vdd is valid.
About 18 ms later done rises, the calibration code is held on code[6:0], and the
filter runs on its own regulated core rail.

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
     - 0.6 V bench reference for the DAC, the reset and the step taps
   * - clk
     - input
     - 32.768 kHz bench clock, through a kit input buffer
   * - rst_n
     - input
     - reset, active low; a release starts a calibration from code 64
   * - in_p, in_n
     - input
     - differential input around vcm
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
   * - vref
     - 0.6 V, a source of 100 Ohm or less
   * - clk
     - 32.768 kHz, driven through 1 kOhm or less with edges of 5 ns or so
   * - Input
     - 20 mV peak differential for THD under -40 dB; the common mode must follow vcm
       without loading it
   * - Output load
     - 2 pF a side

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
is gated. A new reset restarts the search. The code sets the core rail to
0.40 V + code x 2.362 mV.

The specification's rail window is 0.2 to 0.5 V. This design uses 0.40 to 0.70 V,
because the unit inverters must keep ff_70C at 0.40 V or more (replica error and
OTA gain), and at that size ss_0C needs 0.685 V for its Gm (rail sweep, schematic).

While the calibration runs, the replica's own common-mode source draws about
0.1 to 0.7 uA from the core rail. It is switched off when done rises, which kicks the
rail up by about 35 mV for a moment. The rail is back within 1.3 mV four clock cycles
later and settled within about 150 us (filter bench, calibration record at tt_27C,
schematic with the FDDTA extracted).

Results
-------

Every figure below is from a run on transistors with the FDDTA core taken from its
extracted layout (capacitance only) and the other blocks from their schematics,
except the dynamic range, which is the model's. The filter rows come from
``signoff sim signoff/arum_gyre.toml filter --corner CORNER --samples 0`` run on the
tree of commit 2295f79, the mismatch row from the CI run named in the README, and
the model rows from ``make model`` at commit 955c9ba (the blocks that the model is
fitted from are unchanged since). The README gives the CI run's
figures for every row.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C
     - ss_0C
     - ff_70C
     - Limit
   * - Code found
     - 74
     - 120
     - 16
     -
   * - Core rail after done (V)
     - 0.5736
     - 0.6821
     - 0.4365
     - 0.40 to 0.70
   * - Cutoff (Hz)
     - 249.8
     - 240.9
     - 244.4
     - 230 to 270
   * - Cutoff, 8 mismatch samples (Hz)
     - 246.7 to 254.6
     -
     -
     - 230 to 270
   * - Attenuation at 500 Hz (dB)
     - 29.7
     - 31.5
     - 29.2
     - 25 or more
   * - THD, 20 mV peak at 25 Hz (dB)
     - -56.2
     - -54.8
     - -59.8
     - -40 or less
   * - Gain at 25 Hz (dB)
     - -6.44
     - -5.89
     - -7.68
     - -9 to -3
   * - Input-referred noise, 1 to 250 Hz (uVrms)
     - 42.8
     - 38.9
     - 52.1
     - 60 or less
   * - Calibration time after reset release (ms)
     - 18.0
     - 18.0
     - 18.0
     - 30 or less
   * - Power after calibration (uW)
     - 0.646
     - 0.502
     - 1.019
     - 1 at tt_27C
   * - Output offset, untrimmed (mV)
     - 0.0010
     - -0.0001
     - 0.0004
     -
   * - Dynamic range, model (dB)
     - 58.5
     - 58.4
     - 59.2
     - 46 or more

The noise comes from .noise on the held circuit, since ngspice has no periodic noise
analysis; the clocked parts are idle after done, so the estimate covers the filter in
use. The cutoff at ss_0C is low because the calibration settles there about 4.5 mV
below the rail at which the ladder alone gives 250 Hz (0.6866 V, model bench); the
replica's large-signal error differs between the corners by that much. Power is
vdd times the current of vdd and vref together. At tt_27C the reference strings on
vref draw 118 nA of it (0.14 uW). At ff_70C the power is 1.019 uW, where the
specification sets no limit; its limit of 1 uW is at tt_27C.

Main curves
-----------

The calibrated responses at the three corners, and the noise density and the 25 Hz
tone at tt_27C, are from the same filter bench runs, drawn by
``bench/filter/plot_filter.py`` (``make datasheet-figures``).

.. image:: figures/response.png

.. image:: figures/noise.png

.. image:: figures/tone.png

THD against input comes from the model at each corner, drawn by
``bench/model/plot_thd.py`` (``make model``), with the transistor ladder's two tones
as points.

.. image:: figures/thd.png

The FDDTA core as drawn by layout/fddta.py (103.6 x 165.6 um):

.. image:: figures/fddta_layout.png
