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

Operation
---------

After reset is released the logic waits 64 clock cycles, so the core rail can
settle, then runs seven successive-approximation trials of 75 cycles each. A trial
resets the replica integrator to -200 mV, integrates a 16.3 mV step for 64 cycles
(chopped at the half) and reads the sign of the result once. Done rises 591 clock
edges after the release of rst_n, two of them for the reset synchroniser. The
code sets the core rail to 0.40 V + code x 2.362 mV.

The specification's rail window is 0.2 to 0.5 V. This design uses 0.40 to 0.70 V,
because the unit inverters must keep ff_70C at 0.40 V or more (replica error and
OTA gain), and at that size ss_0C needs 0.685 V for its Gm (rail sweep, schematic).

While the calibration runs, the replica's own common-mode source draws about
0.2 uA from the core rail; it is switched off when done rises, and the rail
rises by about 33 mV for a moment and is back within 1 mV four clock cycles later
(filter bench, calibration record, schematic with the FDDTA extracted).

Main curves
-----------

The curves below are from the filter bench at tt_27C in the CI run of commit
c8df241 (FDDTA extracted, the rest schematic, calibrated code 74, cutoff 249.9 Hz),
drawn by bench/filter/plot_filter.py from that run's raw files. The results at
every corner are in the README.

.. image:: figures/response.png

.. image:: figures/noise.png

.. image:: figures/tone.png

The FDDTA core as drawn by layout/fddta.py (103.6 x 165.6 um):

.. image:: figures/fddta_layout.png
