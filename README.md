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

The figures below are from `.ci/run` in a fresh clone of commit c8df241 (with the
specification's folder beside it), run on 2026-12-23: `signoff run
signoff/arum_gyre.toml` with every analog block on transistors, the FDDTA taken
from its extracted layout (capacitance only), the rest schematic and the logic
co-simulated, and `signoff run signoff/fddta.toml` for the drawn FDDTA. Nothing
here comes from a behavioural model, which does not exist yet. The commits after
c8df241 change only documents, comments and the pending list.

| Corner | Code found | Rail found (V) | Rail after done (V) | Cutoff (Hz) | Gain at 25 Hz (dB) | Noise, whole circuit (uVrms) | Noise, ladder alone, schematic / extracted (uVrms) | Filter bench CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt_27C | 74 | 0.5764 | 0.5736 | 249.9 | -6.41 | 42.7 | 42.66 / 42.65 | 1334 |
| ss_0C | 119 | 0.6861 | 0.6798 | 236.6 | -5.89 | 39.5 | 37.96 / 37.95 | 1248 |
| ff_70C | 15 | 0.4345 | 0.4342 | 241.2 | -6.93 | 48.4 | 50.91 / 50.88 | 1368 |

The whole-circuit noise comes from the filter bench's .noise at the code found,
with the FDDTA extracted. The ladder-alone figures come from the ladder_noise bench
with its rail trimmed to 250 Hz, extracted in the FDDTA's configuration and
schematic from `signoff sim signoff/fddta.toml ladder_noise --schematic`.

| Row | Figure | Limit | Run |
|---|---|---|---|
| main_typ | -6.41 dB, code 74, done at 18.03 ms | -9 to -3 dB | typ bench, tt_27C |
| main | -6.93 dB worst (ff_70C) | -9 to -3 dB | filter bench, three corners |
| cutoff | 236.6 Hz lowest (ss_0C), 249.9 Hz highest (tt_27C) | 230 to 270 Hz | filter bench, three corners |
| cutoff_mismatch | 247.5 to 254.9 Hz over the 8 samples (codes 73 to 76), none stopped | 230 to 270 Hz | filter bench, 8 samples at tt_27C |
| atten500 | 29.7 dB worst (tt_27C) | 25 dB or more | filter bench, three corners |
| thd | -54.7 dB worst (ss_0C) | -40 dB or less | filter bench, three corners |
| noise | 48.4 uVrms worst (ff_70C); 50.9 uVrms for the ladder alone | 60 uVrms or less | filter bench; ladder_noise, extracted |
| cal_time | 18.008 ms at every corner | 30 ms or less | filter bench, three corners |
| power | 0.590 uW | 1 uW or less | filter bench, tt_27C |
| regulator_pm | 56.9 deg worst (ss_0C, code 0), with a stand-in load of 13 unit OTAs | 45 deg or more | regulator bench, codes 0 and 127 |
| startup | 0.43 ms worst (ss_0C), 0.10 ms at tt_27C, 0.07 ms at ff_70C | 1 ms or less | startup bench, three corners |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0 | cal_logic bench |
| cutoff_37C (own row) | 264.7 Hz at 37 C with the code found at 27 C | 230 to 270 Hz | filter bench, tt_27C |
| trial_cm (own row) | 0.505 mV at ss_0C (misses), 0.270 at tt_27C, 0.280 at ff_70C | 0.5 mV or less | filter bench, three corners |
| FDDTA DRC, LVS | no violation; 60 devices and 8 ports match | clean | fddta configuration |

The CI run took 57 minutes of wall time on 8 cores, 3,407 s of them in `make check`,
and .ci/run printed 18,182 CPU-seconds, against the aim of 7,200. Each filter bench run
costs 1,250 to 1,370 CPU-seconds (eleven runs: three corners and eight samples),
almost all of it in the 18 ms calibration transient, whose clock edges force
about 16 time steps each. On a 2-core machine this CI would take about two and a
half hours and would not finish in its limit. The drift row now comes from the
filter bench's own run, and the DAC's resistor count fell from 513 to 318, but
the ladder, the replica and the kit buffers on every logic pin remain.

The figures above hold with these caveats, each written down in the design notes:

- The core rail falls by 6.3 mV at ss_0C (2.8 mV at tt_27C) when done switches off
  the replica's common-mode source, so the filter runs about 2.7 codes below the
  rail at which it was calibrated at ss_0C. This is why ss_0C lands at 236.6 Hz
  while the ladder alone gives 250 Hz at the calibrated rail. The fix, a load on
  vcore that does not change at done or a regulator with more loop gain, is not
  made yet.
- The regulator's phase margin in CI is still judged with 13 unit OTAs as its load
  (now of the doubled unit), not with the ladder. A loop bench with the ladder,
  vcm_ref, vcm_cal and the replica as its load was started but is not part of this
  commit: its operating point fails like the filter's did and each run took about
  25 CPU-minutes.
- The replica gates' common mode falls by up to 4.6 mV within 20 us after each
  settle phase ends (ss_0C, trial 2, calibration record), an effect that grows with
  the code step and is not explained yet. It is part of the replica's systematic
  error, which the centring absorbs at each corner.
- The comparator's offset bench stops with 'timestep too small' at one crossing
  (ss transistors, 0 C, 1.32 V); see the crossings note.

The model, the logic's OpenROAD flow and three of the four planted faults are not
built yet, so the dynamic range, model agreement and slack rows stand in the
pending list as parts not built. The layout fault (input pMOS sources drawn on
vss) is planted in the FDDTA's configuration and caught by LVS.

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
