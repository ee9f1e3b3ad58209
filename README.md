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

The figures below are from `signoff run signoff/arum_gyre.toml`, the CI run of
commit c44ffdd (schematic, every analog block on transistors, the logic
co-simulated), on 2026-12-23. Nothing here comes from the model or an extracted
layout, which do not exist yet. A figure that misses its limit is marked, and its row
stands in `signoff/pending` with the reason.

| Corner | Code found | Rail found (V) | Cutoff (Hz) | Gain at 25 Hz (dB) | Noise (uVrms) | Filter bench CPU (s) |
|---|---|---|---|---|---|---|
| tt_27C | 73 | 0.5717 | 272.2 (misses 230 to 270) | -6.77 | 60.3 (misses 60) | 517 |
| ss_0C | 95 | 0.6238 | 141.0 (misses) | -5.98 | 212.9 (misses) | 833 |
| ff_70C | 5 | 0.4113 | 247.7 | -9.32 (misses -9 to -3) | 83.5 (misses) | 522 |

| Row | Figure | Limit | Run |
|---|---|---|---|
| main_typ | -6.78 dB, done at 18.03 ms | -9 to -3 dB | typ bench, tt_27C |
| atten500 | 25.7 dB worst (tt_27C) | 25 dB or more | filter bench, three corners |
| thd | -52.8 dB worst (ss_0C) | -40 dB or less | filter bench, three corners |
| cal_time | 18.008 ms at every corner | 30 ms or less | filter bench, three corners |
| power | 0.442 uW | 1 uW or less | filter bench, tt_27C |
| cutoff_mismatch | 258.0 to 274.5 Hz in 7 samples, two above 270 Hz; sample 4 stopped with 'timestep too small' (misses) | 230 to 270 Hz | filter bench, 8 samples at tt_27C |
| regulator_pm | 59.6 deg worst (ss_0C, code 0), with a stand-in load of 13 unit OTAs | 45 deg or more | regulator bench, codes 0 and 127 |
| startup | 2.26 ms at ss_0C (misses); 0.65 ms at tt_27C, 0.30 ms at ff_70C | 1 ms or less | startup bench, three corners |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0 | cal_logic bench |
| cutoff_37C (own row) | 287.9 Hz with the code found at 27 C | 230 to 270 Hz | cutoff_drift bench, tt_27C |

The CI run took 20 minutes on 8 cores, almost all of it in `signoff run`. The filter bench spends most of its CPU time
in the calibration transient, which takes about 8 CPU-minutes for its 18 ms at tt_27C; the plan's
budget of 5 CPU-minutes is not met.

Three results hold only with a caveat. The regulator's loop was checked with 13 unit
OTAs as its load, not with the ladder, whose node capacitors present more
capacitance on vcore above 10 kHz. The DAC meets 0.1 LSB of INL without mismatch but
gave 0.11 and 0.32 LSB in two mismatch samples, which the calibration absorbs as an
offset. The whole circuit calibrates ss_0C at 0.624 V where the ladder needs about 0.686 V,
while the replica bench alone, with its rail from an ideal source, balances near the
right code (116), so the cause lies in the assembled circuit and is not isolated yet.

The model, the logic's OpenROAD flow, the FDDTA layout and the planted faults are
not built yet, so the dynamic range, model agreement and slack rows stand in the
pending list as parts not built.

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
`make layout` (the FDDTA's GDS in `build/layout/`), `make ota-sweep`,
`make replica`, `make regulator-dc`, `make cal-logic`, `make crossings` (block
benches at the crossings of the specification's ranges) and `make cal-reltol` (the
calibration at reltol 1e-4).
