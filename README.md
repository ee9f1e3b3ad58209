# arum-gyre

arum-gyre is a fifth-order Butterworth low-pass filter with a 250 Hz cutoff for the
biopotential channel of a wearable ECG chip in IHP SG13G2. It is an FDDTA ladder: a
doubly terminated LC prototype mapped through gyrators onto a Gm-C network of
weak-inversion inverter OTAs. A one-time calibration at power-up chooses the current
that each unit inverter carries, and the filter's own supply rail is regulated to the
level at which a unit inverter carries it, so that the cutoff holds at every corner
and stays within 230 to 270 Hz for up to 20 K of temperature change after the
calibration. The IP runs from 1.08 to 1.32 V and 0 to 70 C.

```
            vref (0.6 V)                                                   vdd 1.2 V
              |                                                               |
   code[6:0] -> DAC (7 b, rhigh string) -- vdac --> GM_REF (V to I over rhigh,  -- vset --> REGULATOR (5T OTA, gate drive, PMOS pass,
     ^                                             reference unit inverter)              sense unit inverter, bleed) --> vcore
     |            +-------------------------------------------------------------------------------------------------------+
     |            |                          |                         |
  CAL_SAR <-- COMPARATOR <-- REPLICA (OTA on Cu/8, reset, step)   VCM_REF      LADDER
  (logic)      (StrongARM)        ^                                 |       in -> divider -> FDDTA0 + FDDTA1..5 -> out
     ^                            REFDIV taps (reset, step)         +-> vcm (input common mode)
    clk 32.768 kHz, rst_n AND VREF_OK (vref detector)
```

## Results

The figures below are from `.ci/run` in a fresh clone of commit 4328763 (with the
specification's folder beside it), run on 2026-12-24: `signoff run
signoff/arum_gyre.toml` with every analog block on transistors, the six FDDTAs taken
from their extracted layout (capacitance only), the rest schematic and the logic
co-simulated, and `signoff run signoff/fddta.toml` for the drawn FDDTA. The dynamic
range and the model's cutoff come from the behavioural model; every other figure
comes from ngspice on transistors. The run ended with `SIGNOFF PASS` for arum_gyre
(34 of 34 rows met, the project's own rows among them, and 3 of 3 faults caught) and
`SIGNOFF PASS` for the FDDTA, in 1,098 s of wall time on 8 cores, and .ci/run
printed 5,996 CPU-seconds. The pending list was empty.

| Corner | Code found | DAC voltage (mV) | Rail of the last trial (V) | Rail after done (V) | Cutoff (Hz) | Cutoff 20 K off the corner (Hz) | Gain at 25 Hz (dB) | Gain, input common mode 10 mV low / high (dB) | THD on 20 mV DC (dB) | Noise, whole circuit (uVrms) | Filter bench CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C | 59 | 134.6 | 0.5739 | 0.5743 | 251.6 | 257.7 at 7 C, 245.3 at 47 C | -5.81 | -4.54 / -6.96 | -48.6 | 41.9 | 437 |
| ss_0C | 98 | 180.7 | 0.6829 | 0.6826 | 241.9 | 236.2 at 20 C | -5.23 | -3.82 / -6.52 | -46.6 | 38.4 | 438 |
| ff_70C | 21 | 89.8 | 0.4364 | 0.4369 | 244.9 | 253.0 at 50 C | -7.13 | -6.01 / -8.16 | -57.4 | 50.7 | 430 |

The DAC voltage is `vref x (55 + code) / 508` at the code found. The rail of the
last trial is the rail just before done, at the last trial's code. The
whole-circuit noise comes from the filter bench's .noise at the code found, with the
FDDTAs extracted; ngspice has no periodic noise analysis, and the clocked parts are
idle after done. The input common-mode and DC figures come from the held circuit
with a DC source in series with the bench's copy of vcm and a DC term in the signal.

| Row | Figure | Limit | Run |
|---|---|---|---|
| main_typ | -5.81 dB, code 59 | -9 to -3 dB | typ bench, tt_27C |
| main | -7.13 dB worst (ff_70C) | -9 to -3 dB | filter bench, three corners |
| cutoff | 241.9 Hz lowest (ss_0C), 251.6 Hz highest (tt_27C) | 230 to 270 Hz | filter bench, three corners |
| cutoff_mismatch | 249.4 to 255.3 Hz over the 8 samples (codes 56 to 62), none stopped | 230 to 270 Hz | filter bench, 8 samples at tt_27C |
| atten500 | 29.2 dB worst (ff_70C) | 25 dB or more | filter bench, three corners |
| thd | -61.8 dB worst (ss_0C) | -40 dB or less | filter bench, three corners |
| noise | 50.7 uVrms worst (ff_70C) | 60 uVrms or less | filter bench, three corners |
| cal_time | 18.008 ms at every corner | 30 ms or less | filter bench, three corners |
| power | 0.569 uW | 1 uW or less | filter bench, tt_27C |
| dynamic_range | 61.5 dB worst (ss_0C), model | 46 dB or more | model bench, three corners |
| model_agreement | 0.048% worst (ss_0C) | 3% or less | model bench, three corners |
| regulator_pm | 61.4 deg worst (ff_70C, code 0, after done), with the ladder, vcm_ref, vcm_cal and the replica as the load | 45 deg or more | regulator bench, codes 0 and 127 |
| startup | 0.38 ms worst (ss_0C), 0.07 ms at tt_27C, 0.19 ms at ff_70C | 1 ms or less | startup bench, three corners |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0 | cal_logic bench |
| setup_slow, setup_fast | 999.6 and 999.8 ns (the reset's 1,000 ns bound) | 0 ns or more | cal_flow bench, routed layout |
| hold_slow, hold_fast | 0.278 and 0.117 ns | 0 ns or more | cal_flow bench, routed layout |
| route_violations | 0 | 0 | cal_flow bench |
| gm_ref_pm (own row) | 72.4 deg worst (ff_70C, code 127) | 45 deg or more | gm_ref bench, codes 0 and 127 |
| cutoff_37C (own row) | 248.2 Hz at 37 C with the code found at 27 C | 230 to 270 Hz | filter bench, tt_27C |
| cutoff_drift (own row) | 236.2 Hz lowest (ss_0C at 20 C), 257.7 Hz highest (tt_27C at 7 C) | 230 to 270 Hz | filter bench, three corners |
| compare_cm (own row) | 0.390 mV worst (tt_27C), 0.114 at ss_0C, 0.067 at ff_70C | 0.5 mV or less | filter bench, three corners, last two trials |
| power_corners (own row) | 0.878 uW worst (ff_70C), 0.458 at ss_0C | 1 uW or less | filter bench, three corners |
| trial_cm (own row) | 0.172 mV worst (ff_70C) | 0.5 mV or less | filter bench, three corners |
| main_cm (own row) | -3.82 dB (ss_0C, 10 mV low) and -8.16 dB (ff_70C, 10 mV high) at the ends | -9 to -3 dB | filter bench, three corners |
| thd_dc (own row) | -46.6 dB worst (ss_0C) | -40 dB or less | filter bench, three corners |
| late_vref (own row) | 251.6 Hz, code 59 as with vref from the start | 230 to 270 Hz | late_vref bench, tt_27C |
| late_vref_wait (own row) | 0.600 V at the first compare (9.43 ms) | 0.594 V or more | late_vref bench, tt_27C |
| vref_ok_threshold (own row) | 0.289 V lowest (ff_70C), 0.343 V highest (ss_0C) | 0.2 to 0.5 V | vref_ok_ramp bench, three corners |
| vref_ok_glitch (own row) | 0.048 V worst (ff_70C) | 0.3 V or less | vref_ok_ramp bench |
| vref_ok_normal (own row) | 70 us worst (ss_0C) | 140 us or less | vref_ok_ramp bench |
| vref_ok_current (own row) | 2.41 nA worst (ff_70C) | 3 nA or less | vref_ok_ramp bench |
| FDDTA DRC, LVS | no violation; devices and ports match | clean | fddta configuration |

Three stretch rows, which gate nothing, were printed: noise_stretch (45 uVrms) is
missed at ff_70C (50.7), dynamic_range_stretch (52 dB) is met (61.5 worst), and the
offset row, untrimmed and with no limit, gave the mean less and plus three sigma
over the 8 samples as -3.07 and +2.43 mV (sample offsets -1.88 to +0.68 mV).

The four planted faults were each caught in the same run: the comparator polarity
slip in the logic (logic_bench), C3 drawn at C2's size (model_agreement), the
regulator's dominant-pole capacitor returned to the mirror diode (regulator_pm) and
the FDDTA's input pMOS sources drawn on vss (LVS).

The cutoff falls by 0.12 to 0.16 %/K with the code held. The replica's gates sit
within 0.39 mV of vcm at the compares of the last two trials at the three corners,
and within 0.13 to 0.47 mV over the 8 mismatch samples at tt_27C, which the row,
held at the corners, does not judge. A mismatch sample runs the calibration and the
response only, since its rows read the cutoff and the offset.

The calibration in the filter and typ benches drives the clock pin for its first
four cycles and then clocks the logic from a digital source, because each edge of
the pin cost about 20 time steps of the whole circuit (see the integration note).
An earlier comparison found the same code and the same gain to 0.0001 dB as the
pin-clocked transient (`make typ-pin`); it was not rerun with the current reference.

These caveats stand, each written down in the design notes:

- The model's dynamic range comes from its own THD against amplitude and its own
  noise, which agree with the transistor ladder within 0.4 dB and 4%.
- The passband gain moves by 0.11 to 0.14 dB for each mV that the input common mode
  sits off vcm. The input divider recentres the gain so that +-10 mV stays within
  -9 to -3 dB with about 0.8 dB to spare, but it does not lower the sensitivity; a
  common-mode servo that would was tried in the divider's review and not built
  (design review, I1). The rows are benched with a source of 100 kOhm a side, and a
  higher source lowers the gain by Rin / (Rin + 2 Rs) with Rin 15 to 29 MOhm.
- The reference detector's block bench stopped on a time step too small in 1 of 8
  mismatch samples while it was designed, outside CI (power-up note).
- The cutoff at ss_0C calibrates 3.2 % low (241.9 Hz), which leaves 6 Hz of margin at
  20 C with the code held (236.2 Hz).
- Done switches off vcm_cal and the replica's reference divider; vcm dips by about
  15 mV and is back within 1.2 mV after 0.5 ms (typical transient, datasheet).

## Code range

The code sets the current of a unit inverter, `Iref = vdac / Rv`, with
`vdac = vref x (55 + code) / 508` (65.0 to 215.0 mV) and `Rv` an rhigh resistor of
22.9 MOhm at tt_27C. The current that a corner needs hardly depends on the
transistors' thresholds, so the code's range covers the resistor's and the
capacitors' corners and the temperature. Found by the calibration in the CI run
above:

| Corner | Code | vdac (mV) | Iref (nA) | Rail after done (V) | Codes below | Codes above | One code, share of Iref |
|---|---|---|---|---|---|---|---|
| ff_70C (res and cap bcs) | 21 | 89.8 | 5.8 | 0.4369 | 21 | 106 | 1.3 % |
| tt_27C | 59 | 134.6 | 5.9 | 0.5743 | 59 | 68 | 0.88 % |
| ss_0C (res and cap wcs) | 98 | 180.7 | 5.9 | 0.6826 | 98 | 29 | 0.65 % |

The three corners sit 21 codes above code 0 (28 % of Iref at ff_70C) and 29 codes
below code 127 (19 % of Iref at ss_0C). The eight mismatch samples at tt_27C spread
over codes 56 to 62. Iref comes from the gm_ref bench at codes 0 and 127 (vr over a
copy of `Rv`), interpolated linearly in vdac (regulator note). Over codes 0 to 127
the rail reaches 0.504 to 0.627 V at tt_27C, 0.593 to 0.700 V at ss_0C and 0.400 to
0.553 V at ff_70C (regulator_dc bench, regulator note).

The specification sets the filter rail between 0.2 and 0.5 V. The rail that each
corner calibrates to lies between 0.44 and 0.68 V, a departure from the
specification. The unit inverters are sized so that ff_70C calibrates at 0.40 V or
more, because below that the replica's large-signal error spreads and the OTA gain
falls (one-OTA rail sweep, `make ota-sweep`, schematic: ff_70C needs 0.435 V,
tt_27C 0.572 V and ss_0C 0.685 V for the Gm that each corner's capacitors call for),
and a span of 0.25 V does not fit a window that starts at 0.2 V or ends at 0.5 V.

## Model

The behavioural model (`model/`) builds the ladder's state equations from block
benches on transistors at each corner: each OTA's and FDDTA's admittance (Gm, Go,
device capacitance) at its ports' common mode, the cubic terms of their
transconductance, the kit's cmim capacitance per area and perimeter, the wire loads
and the white and flicker noise currents. It predicts the cutoff, the attenuation at
500 Hz, THD against amplitude and the integrated noise, and from them the dynamic
range. The model bench (`bench/model/model_tb.py`) first searches the rail at which
the transistor ladder, with its FDDTAs extracted, gives 250 Hz, by bisection on the
drop from 10 to 250 Hz. That is the rail an ideal calibration would find, since the
calibration holds the cutoff at 250 Hz. It then runs the block benches at that rail
and compares the model's cutoff with a transistor .ac of the ladder at the same rail
(`model_agreement`). The comparison at the three corners is on the Model against
transistors page, and the equations in the Ladder model note.

## Set-up

You need the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, ngspice 45 with its d_cosim
Icarus support (`ivlng`), Icarus Verilog 13, KLayout with its Python module, Magic,
Netgen and the `signoff` command on your path. The main job, a typical transient of
reset, calibration and a 25 Hz tone, and the tests are:

```
make typ
make check
```

`make typ` prints each trial's decision as the transient runs and draws the rail,
the code and the output tone to `build/typ/typ_transient.png`.

`make check` is the project's test command. It builds everything (the Python
environment, the logic for the co-simulation and the FDDTA layout), runs the
measurement code's pytest tests, then `signoff run` on every configuration in
`signoff/`. `signoff` is a tool the project needs but does not contain. Only its
last line `SIGNOFF PASS` is a sign-off; `SIGNOFF OPEN` means that every failing
item is listed in `signoff/pending`, which CI prints at the end of its run.

Keep the project under a path without capital letters. ngspice lowercases the paths
in a deck's model cards, and the deck benches (startup, cal_sar_cosim, typ_pin) take
the logic from the project's absolute path; the filter and typ benches pass relative
paths and stop before a run if a path would change.

Other targets: `make ac CORNER=ss_0C` (the calibrated response at one corner),
`make layout` (the FDDTA's GDS in `build/layout/`), `make model` (the model bench at
the three corners, its comparison table and its THD plot),
`make cal-logic` (the logic's benches in Icarus, then its OpenROAD flow),
`make typ-pin` (the typical transient with the clock pin driven all through),
`make area` (the IP's area estimate), `make datasheet-figures`, `make ota-sweep`, `make replica`, `make regulator-dc`,
`make crossings` (block benches at the crossings of the specification's ranges) and
`make cal-reltol` (the calibration at reltol 1e-5).
