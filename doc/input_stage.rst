Input stage
===========

The input pins drive a differential resistive divider, and the divider drives an
FDDTA whose two OTAs both read the gates. The FDDTA puts ``2 Gm (g_p - g_n)`` onto
node 1 of the ladder, in place of the single OTA of earlier versions.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - R1, in series with each pin (xr1p, xr1n)
     - rhigh 0.5 um wide, 4 segments of 154 um, 2.0 MOhm at tt
     - 9 MOhm across the pins loads a 100 kOhm a side source by 2.2 %, and the
       gates' tunnelling current drops only tens of uV
   * - R2, across the gates (xr2)
     - rhigh 0.5 um wide, 10 segments of the same 154 um, 5.0 MOhm at tt
     - k = R2 / (R2 + 2 R1) = 5/9 from a ratio of equal segments, so it holds over
       the corners
   * - x0
     - the drawn FDDTA, both OTAs on the gates
     - twice the unit's Gm, so the passband gain is 2k/2 = k times the old
       single-OTA gain of about 0.5, 0.9 dB above it

The divider carries no common-mode current, so the gates sit at the input's own
common mode. The input resistance is 9 MOhm differential. By hand calculation the
gates see a Thevenin resistance of 2.3 MOhm, which adds about 6 uVrms of
input-referred noise, and with the gates' 2.5 pF (model bench, differential) it
puts a pole above 40 kHz.

Why the input changed
---------------------

The unit inverter runs its pMOS in weak inversion and its nMOS, 1/400 in W/L,
near strong inversion. Its gm therefore moves to first order with the gate
voltage: the pMOS's current falls exponentially as the gate rises while the nMOS's
rises only as a square. With the pins straight on x0's gates, two conditions that a
front end brings showed this:

* An input common mode 10 mV off vcm moved the passband gain by 1.1 to 1.3 dB
  (0.11 to 0.13 dB/mV), to -8.73 dB at ff_70C with +10 mV.
* 20 mV of DC differential input under a 20 mV peak tone at 25 Hz turned x0's
  third-order term into a second harmonic: -39.25 dB THD at ss_0C, -40.73 dB at
  tt_27C and -44.39 dB at ff_70C, against the -40 dB limit.

The figures above come from the held filter deck (the calibrated circuit with its
code held, FDDTA extracted, the rest schematic) run by hand with the input source
moved, on the codes of the filter bench runs of 662cc0e's tree. Two further runs of
that deck located the cause. With x0's input inverters replaced by an ideal linear
transconductance, +-10 mV of common mode moved the gain by 0.03 dB and THD on
20 mV of DC fell to -57.6, -54.9 and -62.0 dB. With x0's inverters moved to the
input common mode but the signal carried by the ideal transconductance, so that
node 1's common mode moved as in the circuit, the gain moved by 0.03 to 0.07 dB.
So the input inverters' own gm causes both, and the ladder's nodes do not.

The divider lowers the swing at x0's gates by k, so x0's distortion falls by k
squared, and the doubled Gm restores the gain. A divider of k = 1/2 (2 + 4 +
2 MOhm) was tried first. It gave -50.4, -48.3 and -59.0 dB THD on 20 mV of DC,
but the input loading and the lower gain left ff_70C at -9.03 dB with the common
mode 10 mV high. k = 5/9 raises the gain by 0.9 dB at every corner, which centres
the spread of gain under +-10 mV of common mode inside -9 to -3 dB.

The common-mode sensitivity per mV is unchanged, since the divider passes the
common mode to the gates. A divider leg to vcm would halve it, but vcm_ref has an
output resistance of several MOhm and the user's front end follows vcm, so the
leg's current moves vcm with the input and gains nothing. A stiff copy of vcm
would have to carry nA for each mV of offset at less than a mV of error, which
costs more current than the whole ladder has to spare at ff_70C. Instead, the
datasheet states the tolerance.

Results
-------

Filter bench, ``signoff sim signoff/arum_gyre.toml filter --corner CORNER
--samples 0`` on the tree of f30d3cd, FDDTA extracted, the rest schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C
     - ss_0C
     - ff_70C
     - Before (held deck)
   * - Gain at 25 Hz (dB)
     - -5.77
     - -5.16
     - -7.15
     - -6.44, -5.89, -7.68
   * - Gain at 25 Hz, common mode 10 mV low / high (dB)
     - -4.50 / -6.92
     - -3.74 / -6.44
     - -6.03 / -8.18
     - worst -4.56 and -8.73
   * - THD, 20 mV peak on 20 mV DC (dB)
     - -48.5
     - -46.4
     - -57.4
     - -40.7, -39.3, -44.4
   * - THD, 20 mV peak (dB)
     - -63.9
     - -61.7
     - -71.9
     - -56.2, -54.8, -59.9
   * - Input-referred noise, 1 to 250 Hz (uVrms)
     - 41.1
     - 37.4
     - 50.5
     - 42.6, 38.8, 52.0
   * - Power after calibration (uW)
     - 0.568
     - 0.458
     - 0.868
     - 0.540, 0.434, 0.835
   * - Cutoff (Hz)
     - 251.6
     - 241.9
     - 244.9
     - 251.5, 241.7, 245.2

The codes are those of before (59, 98 and 21), since the replica holds no copy of
x0. The noise falls slightly even with the divider's own, since the gain ahead of
the ladder rose by 0.9 dB. The doubled x0 adds four units of current to the 44 of
the ladder.
