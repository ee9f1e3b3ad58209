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
     - rhigh 0.5 um wide, 10 segments of 154 um, 5.0 MOhm at tt
     - 22 MOhm across the pins loads a 100 kOhm a side source by 0.9 %, and the
       gates' tunnelling current (up to 230 pA at ff_70C) drops under 1 mV
   * - R2, across the gates (xr2)
     - rhigh 0.5 um wide, 24 segments of the same 154 um, 12.0 MOhm at tt
     - k = R2 / (R2 + 2 R1) = 6/11 from a ratio of equal segments, so it holds over
       the corners
   * - x0
     - the drawn FDDTA, both OTAs on the gates
     - twice the unit's Gm, so the passband gain is 2k = 1.09 times the old
       single-OTA gain, 0.75 dB above it

The divider carries no common-mode current, so the gates sit at the input's own
common mode, apart from the gates' tunnelling current. The input resistance is
22 MOhm differential at tt_27C (15 MOhm at ff_70C). By hand calculation the gates
see a Thevenin resistance of 5.6 MOhm, which adds about 9 uVrms of input-referred
noise in quadrature, and with the gates' 2.5 pF (model bench, differential) it puts
a pole near 20 kHz. ngspice's .noise counts rhigh's thermal noise (a one-resistor
deck matched sqrt(4kTR) to 0.1 %).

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
squared, and the doubled Gm restores the gain. Three dividers were run in the held
deck:

1. k = 1/2 (2 + 4 + 2 MOhm) gave -50.4, -48.3 and -59.0 dB THD on 20 mV of DC, but
   the input loading and the lower gain left ff_70C at -9.03 dB with the common
   mode 10 mV high.
2. k = 5/9 (2 + 5 + 2 MOhm) raised the gain by 0.9 dB and met both rows with 0.74 dB
   of margin. Its review found that its 6.1 to 12.0 MOhm of input resistance made
   the gain depend on the source: 1 MOhm a side gave -9.32 dB at ff_70C.
3. k = 6/11 (5 + 12 + 5 MOhm), the one built, cuts the source's loading by 2.5 and
   evens the margins at ss_0C and ff_70C.

The common-mode sensitivity per mV is unchanged, since the divider passes the
common mode to the gates. A divider leg to vcm would halve it, but vcm_ref has an
output resistance of several MOhm and the user's front end follows vcm, so the
leg's current moves vcm with the input and gains nothing. A stiff copy of vcm
would have to carry nA for each mV of offset at less than a mV of error, far more
than a follower at these currents can. A common-mode servo at the gates, tried in
the divider's review, cut the gates' share of the input common mode to 0.22 to
0.41 for 7 to 16 nW, but it needs 40,000 um2 or more of rhigh and compensation of
its own loop, and it was not built (design review, I1). Instead, the datasheet
states the tolerance.

Results
-------

Filter bench, ``signoff sim signoff/arum_gyre.toml filter --corner CORNER
--samples 0`` on the circuit of cb9fc93, FDDTA extracted, the rest schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C
     - ss_0C
     - ff_70C
     - Before (held deck)
   * - Gain at 25 Hz (dB)
     - -5.81
     - -5.23
     - -7.13
     - -6.44, -5.89, -7.68
   * - Gain at 25 Hz, common mode 10 mV low / high (dB)
     - -4.54 / -6.96
     - -3.82 / -6.52
     - -6.01 / -8.16
     - worst -4.56 and -8.73 (AC)
   * - THD, 20 mV peak on 20 mV DC (dB)
     - -48.6
     - -46.6
     - -57.4
     - -40.7, -39.3, -44.4
   * - THD, 20 mV peak (dB)
     - -63.9
     - -61.8
     - -71.8
     - -56.2, -54.8, -59.9
   * - Input-referred noise, 1 to 250 Hz (uVrms)
     - 41.9
     - 38.4
     - 50.7
     - 42.6, 38.8, 52.0
   * - Power after calibration (uW)
     - 0.569
     - 0.458
     - 0.878
     - 0.540, 0.434, 0.835
   * - Cutoff (Hz)
     - 251.6
     - 241.9
     - 244.9
     - 251.5, 241.7, 245.2

The codes are those of before (59, 98 and 21), since the replica holds no copy of
x0. The noise falls slightly even with the divider's own, since the gain ahead of
the ladder rose by 0.75 dB. The doubled x0 adds four units of current to the 44 of
the ladder, and the power also includes the reference detector (power-up note).
