# arum-gyre

arum-gyre is a fifth-order Butterworth low-pass filter with a 250 Hz cutoff for the
biopotential channel of a wearable ECG chip in IHP SG13G2. It is an FDDTA ladder: a
doubly terminated LC prototype mapped through gyrators onto a Gm-C network of
weak-inversion inverter OTAs. A one-time calibration at power-up sets the filter's own
supply rail, and with it the inverters' transconductance, so that the cutoff holds at
every corner. The IP runs from 1.08 to 1.32 V and 0 to 70 C.

```
            vref (0.6 V)                          vdd 1.2 V
              |                                      |
   code[6:0] -> DAC (7 b, rhigh string) -- vset --> REGULATOR (5T OTA, gate drive, PMOS pass, bleed) --> vcore
     ^                                                                               |
     |            +------------------------------------------------------------------+
     |            |                          |                         |
  CAL_SAR <-- COMPARATOR <-- REPLICA (OTA on Cu/8, reset, step)   VCM_REF      LADDER
  (logic)      (StrongARM)        ^                                 |       in -> OTA0 + FDDTA1..5 -> out
     ^                            REFDIV taps (reset, step)         +-> vcm (input common mode)
    clk 32.768 kHz, rst_n
```

## Results

The figures below are from `.ci/run` in a fresh clone of commit e4f901d (with the
specification's folder beside it), run on 2026-12-24: `signoff run
signoff/arum_gyre.toml` with every analog block on transistors, the FDDTA taken from
its extracted layout (capacitance only), the rest schematic and the logic
co-simulated, and `signoff run signoff/fddta.toml` for the drawn FDDTA. The dynamic
range and the model's cutoff come from the behavioural model; every other figure
comes from ngspice on transistors. The run ended with `SIGNOFF PASS` for arum_gyre
(every row met, the project's own rows too) and `SIGNOFF PASS` for the FDDTA, in
764 s of wall time on 8 cores, and .ci/run printed 4,576 CPU-seconds. The pending
list was empty. An earlier run of d11dd99 gave the same figures in 928 s and 5,654
CPU-seconds; the difference in time is not explained. The commits after e4f901d change only
documents.

| Corner | Code found | Rail of the last trial (V) | Rail after done (V) | Cutoff (Hz) | Gain at 25 Hz (dB) | Noise, whole circuit (uVrms) | Noise, ladder alone, schematic / extracted (uVrms) | Filter bench CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt_27C | 74 | 0.5754 | 0.5736 | 249.8 | -6.44 | 42.8 | 42.79 / 42.78 | 250 |
| ss_0C | 120 | 0.6840 | 0.6821 | 240.9 | -5.89 | 38.9 | 37.99 / 37.98 | 258 |
| ff_70C | 16 | 0.4381 | 0.4365 | 244.4 | -7.68 | 52.1 | 51.55 / 51.52 | 238 |

The rail of the last trial is the rail just before done, at the last trial's code,
which differs from the final code when the last trial clears bit 0 (tt_27C, ff_70C).
The whole-circuit noise comes from the filter bench's .noise at the code found, with
the FDDTA extracted; ngspice has no periodic noise analysis, and the clocked parts
are idle after done. The ladder-alone figures come from the ladder_noise bench with
its rail trimmed to 250 Hz, extracted in the FDDTA's configuration (CI run) and
schematic from `signoff sim signoff/fddta.toml ladder_noise --schematic` (an earlier
run; the ladder's blocks are unchanged since).

| Row | Figure | Limit | Run |
|---|---|---|---|
| main_typ | -6.44 dB, code 74 | -9 to -3 dB | typ bench, tt_27C |
| main | -7.68 dB worst (ff_70C) | -9 to -3 dB | filter bench, three corners |
| cutoff | 240.9 Hz lowest (ss_0C), 249.8 Hz highest (tt_27C) | 230 to 270 Hz | filter bench, three corners |
| cutoff_mismatch | 246.7 to 254.6 Hz over the 8 samples (codes 72 to 76), none stopped | 230 to 270 Hz | filter bench, 8 samples at tt_27C |
| atten500 | 29.2 dB worst (ff_70C) | 25 dB or more | filter bench, three corners |
| thd | -54.8 dB worst (ss_0C) | -40 dB or less | filter bench, three corners |
| noise | 52.1 uVrms worst (ff_70C); 51.5 uVrms for the ladder alone | 60 uVrms or less | filter bench; ladder_noise, extracted |
| cal_time | 18.008 ms at every corner | 30 ms or less | filter bench, three corners |
| power | 0.646 uW | 1 uW or less | filter bench, tt_27C |
| dynamic_range | 58.4 dB worst (ss_0C), model | 46 dB or more | model bench, three corners |
| model_agreement | 0.055% worst (tt_27C) | 3% or less | model bench, three corners |
| regulator_pm | 51.4 deg worst (ss_0C, code 0, after done), with the ladder, vcm_ref, vcm_cal and the replica as the load | 45 deg or more | regulator bench, codes 0 and 127 |
| startup | 0.38 ms worst (ss_0C), 0.08 ms at tt_27C, 0.07 ms at ff_70C | 1 ms or less | startup bench, three corners |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0 | cal_logic bench |
| setup_slow, setup_fast | 999.6 and 999.8 ns (the reset's 1,000 ns bound; the worst clocked path has about 15,000 ns) | 0 ns or more | cal_flow bench, routed layout |
| hold_slow, hold_fast | 0.278 and 0.117 ns | 0 ns or more | cal_flow bench, routed layout |
| route_violations | 0 | 0 | cal_flow bench |
| cutoff_37C (own row) | 264.6 Hz at 37 C with the code found at 27 C | 230 to 270 Hz | filter bench, tt_27C |
| trial_cm (own row) | 0.169 mV worst (ff_70C), 0.054 at tt_27C, 0.087 at ss_0C | 0.5 mV or less | filter bench, three corners |
| FDDTA DRC, LVS | no violation; devices and ports match | clean | fddta configuration |

Two stretch rows, which gate nothing, were printed: noise_stretch (45 uVrms) is
missed at ff_70C (52.1), and dynamic_range_stretch (52 dB) is met (58.4 worst).

The four planted faults were each caught in the same run: the comparator polarity
slip in the logic (logic_bench), C3 drawn at C2's size (model_agreement), the
regulator's dominant-pole capacitor returned to the mirror diode (regulator_pm) and
the FDDTA's input pMOS sources drawn on vss (LVS).

The calibration in the filter and typ benches drives the clock pin for its first
four cycles and then clocks the logic from a digital source, because each edge of
the pin cost about 20 time steps of the whole circuit (see the integration note).
An earlier comparison found the same code and the same gain to 0.0001 dB as the
pin-clocked transient (`make typ-pin`, 935 CPU-s against 367); it was not rerun on
e4f901d.

The filter bench also prints how far the replica's floating gates move in the first
40 us of each ramp (trial_cm_drift_mv, no row): 0.047 mV at tt_27C, 0.094 at ss_0C
and 0.496 at ff_70C. The ff_70C figure is trial 1 at code 64, where the gates' own
tunnelling drift is fastest; the step string's relaxation that once moved them by up
to 4.6 mV (review table, L13) is gone.

These caveats stand, each written down in the design notes:

- The model's dynamic range comes from its own THD against amplitude and its own
  noise, which agree with the transistor ladder within 0.4 dB and 4%.
- Full-scale code steps (64 to 127, 127 to 0) settle to 0.1 LSB in up to 416 us
  with the real load, more than the 305 us settle phase, though the calibration's
  own steps are 32 codes at most (regulator note). The trial_cm row covers the
  calibration's own steps in the whole circuit.
- The power at ff_70C is 1.019 uW. The specification limits power at typical only
  (0.646 uW). At ff_70C the replica's reference strings draw 174 nA from vref
  (replica_ramp bench), 0.23 uW counted at vdd; the rest is not broken down.
- The passband gain at ff_70C (-7.68 dB) moves by about 0.11 dB for each mV of vcm
  (filter bench runs with vcm_cal versions that loaded vcm by 7 and 14 mV gave -6.92
  and -6.20 dB); vcm now sits within 0.35 mV of vcm_ref's own level at every corner
  (vcm_cal_done bench).

## Rail window

The specification sets the filter rail between 0.2 and 0.5 V. This design uses
0.40 to 0.70 V (vcore = 0.40 V + code x 2.362 mV, 7 bits), a departure from the
specification. The unit inverters are sized so that ff_70C calibrates at 0.40 V or
more, because below that the replica's large-signal error spreads and the OTA gain
falls. With the unit now used (nMOS 2 x 0.6/120 um, pMOS 3/18 um), the one-OTA rail
sweep (`make ota-sweep`, schematic) needs these rails for the Gm that each
corner's capacitors call for:

| Corner | Gm needed | Rail (V) |
|---|---|---|
| ff_70C (capacitors 0.9 x) | 216 nS | 0.435 |
| tt_27C | 240 nS | 0.572 |
| ss_0C (capacitors 1.1 x) | 264 nS | 0.685 |

The span is 0.25 V, so no window that starts at 0.2 V or ends at 0.5 V can hold both
ends. The window leaves about 15 codes below ff_70C and 6 above ss_0C.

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
(`model_agreement`). The comparison at the three corners is in `doc/model_fit.rst`,
and the equations in the model note (`doc/model.rst`).

## Set-up

You need the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2`, ngspice 45 with its d_cosim
Icarus support (`ivlng`), Icarus Verilog 13, KLayout with its Python module, Magic,
Netgen and the `signoff` command on your path. The main job, a typical transient of
reset, calibration and a 25 Hz tone, and the tests are:

```
make typ
make check
```

`make check` is the project's test command. It builds everything (the Python
environment, the logic for the co-simulation and the FDDTA layout), runs the
measurement code's pytest tests, then `signoff run` on every configuration in
`signoff/`. `signoff` is a tool the project needs but does not contain. Only its
last line `SIGNOFF PASS` is a sign-off; `SIGNOFF OPEN` means that every failing
item is listed in `signoff/pending`, which CI prints at the end of its run.

Other targets: `make ac CORNER=ss_0C` (the calibrated response at one corner),
`make layout` (the FDDTA's GDS in `build/layout/`), `make model` (the model bench at
the three corners, its comparison table in `doc/model_fit.rst` and its THD plot),
`make cal-logic` (the logic's benches in Icarus, then its OpenROAD flow),
`make typ-pin` (the typical transient with the clock pin driven all through),
`make datasheet-figures`, `make ota-sweep`, `make replica`, `make regulator-dc`,
`make crossings` (block benches at the crossings of the specification's ranges) and
`make cal-reltol` (the calibration at reltol 1e-5).
