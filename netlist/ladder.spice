* ladder

.subckt ladder in_p in_n out_p out_n vcore vss

* input divider and transconductor, vin onto node 1
* The unit inverter's pMOS runs in weak inversion and its nMOS near strong inversion,
* so its gm is odd in the gate voltage to first order. With the input straight on the
* gates, 20 mV of DC differential input turned its third-order term into a second
* harmonic (-39.3 dB THD at ss_0C). A divider of k = R2 / (R2 + 2 R1) = 6/11 drops the
* swing at the gates, and an FDDTA with both OTAs on the gates doubles Gm: the x0
* distortion falls by k^2, and the passband gain sits 0.75 dB above the old one, which
* centres the gain's spread under an input common mode 10 mV off vcm.
* R1 5.0 MOhm a side, 10 segments of 154 um: 22 MOhm across the pins (15 at ff_70C)
* loads a 100 kOhm a side source by 0.9 %. At 2.0 MOhm a 1 MOhm source cost 2.2 dB at
* ff_70C. The gates' tunnelling current, up to 230 pA at ff_70C, drops under 1 mV.
* R2 12.0 MOhm, 24 segments of the same 154 um, so the ratio holds over corners
xr1p in_p g_p vss rhigh w=0.5u l=154u b=9
xr1n in_n g_n vss rhigh w=0.5u l=154u b=9
xr2 g_p g_n vss rhigh w=0.5u l=154u b=23
* both OTAs read g_p - g_n, so out = 2 Gm (g_p - g_n)
x0 g_p g_n g_n g_p v1p v1n vcore vss fddta

* gyrator ladder, one fddta a node
x1 v1n v1p v2p v2n v1p v1n vcore vss fddta
x2 v1p v1n v3p v3n v2p v2n vcore vss fddta
x3 v2p v2n v4p v4n v3p v3n vcore vss fddta
x4 v3p v3n out_p out_n v4p v4n vcore vss fddta
x5 v4p v4n out_p out_n out_p out_n vcore vss fddta


* node capacitors, g_k Cu / 2 floating less the device capacitance per side
* Cu = 152.8 pF for 240 nS at 250 Hz
* each split in two halves of opposite orientation, for a symmetric bottom-plate load once drawn
* The device figures below are the sizing estimates. The model bench measures about
* 1.4 pF more a side at the rail (7.5 pF on node 1, 6.2 on nodes 2 to 4, 5.9 on node 5),
* which the calibration takes up with the rest of the typical error.
* C1 44.20 pF: prototype 0.618, 6.0 pF per side from devices
xc1a v1p v1n cap_cmim w=121.38u l=121.38u
xc1b v1n v1p cap_cmim w=121.38u l=121.38u
* C2 121.20 pF: prototype 1.618, 4.8 pF per side from devices
xc2a v2p v2n cap_cmim w=201.00u l=201.00u
xc2b v2n v2p cap_cmim w=201.00u l=201.00u
* C3 150.40 pF: prototype 2.0, 4.8 pF per side from devices
xc3a v3p v3n cap_cmim w=223.90u l=223.90u
xc3b v3n v3p cap_cmim w=223.90u l=223.90u
* C4 121.20 pF: prototype 1.618, 4.8 pF per side from devices
xc4a v4p v4n cap_cmim w=201.00u l=201.00u
xc4b v4n v4p cap_cmim w=201.00u l=201.00u
* C5 43.80 pF: prototype 0.618, 6.8 pF per side from devices and the 2 pF output load
xc5a out_p out_n cap_cmim w=120.83u l=120.83u
xc5b out_n out_p cap_cmim w=120.83u l=120.83u

* wire loads, about 200 um of routing a node side
xw0p g_p vss cparasitic c=20f
xw0n g_n vss cparasitic c=20f
xw1p v1p vss cparasitic c=20f
xw1n v1n vss cparasitic c=20f
xw2p v2p vss cparasitic c=20f
xw2n v2n vss cparasitic c=20f
xw3p v3p vss cparasitic c=20f
xw3n v3n vss cparasitic c=20f
xw4p v4p vss cparasitic c=20f
xw4n v4n vss cparasitic c=20f
xw5p out_p vss cparasitic c=20f
xw5n out_n vss cparasitic c=20f

.ends ladder
