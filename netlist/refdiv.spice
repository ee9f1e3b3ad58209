* refdiv

.subckt refdiv vref done rst_hi step_a step_b step_c vss

* power switch, open after done
* One switch feeds both strings, so its drop scales every tap alike and the step
* keeps its ratio to the reset. 10u x 0.13u with the bulk on vref: 0.16 mV at ss_0C.
xmsw top done vref vref sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* two strings from the switch, 118 nA at tt and 174 nA at ff_70C (bcs, 70 C)
* the reset draws about 2 pC from rst_hi at the start of each settle; on a shared string
* that pulse moved the step taps by 20 mV, and through the coupling capacitors and the
* held gates it moved vcm, which the 8 MOhm vcm_ref restores only slowly

* reset string, 10.5 MOhm: twelve equal 875 kOhm segments, rst_hi four from the bottom
* rst_hi Thevenin 2.3 MOhm at tt, so the capacitor settles within 10 cycles
xra1 a1 vss vss rhigh w=0.5u l=270.1u b=0
xra2 a2 a1 vss rhigh w=0.5u l=270.1u b=0
xra3 a3 a2 vss rhigh w=0.5u l=270.1u b=0
xra4 rst_hi a3 vss rhigh w=0.5u l=270.1u b=0
xra5 b1 rst_hi vss rhigh w=0.5u l=270.1u b=0
xra6 b2 b1 vss rhigh w=0.5u l=270.1u b=0
xra7 b3 b2 vss rhigh w=0.5u l=270.1u b=0
xra8 b4 b3 vss rhigh w=0.5u l=270.1u b=0
xra9 b5 b4 vss rhigh w=0.5u l=270.1u b=0
xra10 b6 b5 vss rhigh w=0.5u l=270.1u b=0
xra11 b7 b6 vss rhigh w=0.5u l=270.1u b=0
xra12 top b7 vss rhigh w=0.5u l=270.1u b=0

* step string, 10 MOhm
* A code step moves vcm_cal, and with it the held gates, by up to 46 mV at the start of
* settle; the two 20 pF coupling capacitors carry that onto the far plates and so onto
* step_b. At 40 MOhm (step_b Thevenin 1.8 MOhm at tt) step_b was still 3.5 mV high at the end
* of settle (ss_0C, code 64 to 96), and as it relaxed during the ramp it took the
* floating gates 3 to 4.6 mV below vcm. A quarter of the resistance settles it within
* settle (0.02 mV left), for 45 nA more from vref.
* step_c 20 mV above vss, so every step switch has a full gate drive at ss_0C
xrb0 step_c vss vss rhigh w=2u l=470.5u b=0

* step section, 8 um wide for under 0.1 % sigma on the step
xrbc step_b step_c vss rhigh w=8u l=818.6u b=0
xrba step_a step_b vss rhigh w=8u l=818.6u b=0

* step_a to vref, forty 235 kOhm segments
* each a quarter of the earlier 0.5/289.7 segment; 2 um wide with the length trimmed
* for the kit's width offset, so the taps stay at 36.88, 28.44 and 20.00 mV
xrt1 c1 step_a vss rhigh w=2u l=331.1u b=0
xrt2 c2 c1 vss rhigh w=2u l=331.1u b=0
xrt3 c3 c2 vss rhigh w=2u l=331.1u b=0
xrt4 c4 c3 vss rhigh w=2u l=331.1u b=0
xrt5 c5 c4 vss rhigh w=2u l=331.1u b=0
xrt6 c6 c5 vss rhigh w=2u l=331.1u b=0
xrt7 c7 c6 vss rhigh w=2u l=331.1u b=0
xrt8 c8 c7 vss rhigh w=2u l=331.1u b=0
xrt9 c9 c8 vss rhigh w=2u l=331.1u b=0
xrt10 c10 c9 vss rhigh w=2u l=331.1u b=0
xrt11 c11 c10 vss rhigh w=2u l=331.1u b=0
xrt12 c12 c11 vss rhigh w=2u l=331.1u b=0
xrt13 c13 c12 vss rhigh w=2u l=331.1u b=0
xrt14 c14 c13 vss rhigh w=2u l=331.1u b=0
xrt15 c15 c14 vss rhigh w=2u l=331.1u b=0
xrt16 c16 c15 vss rhigh w=2u l=331.1u b=0
xrt17 c17 c16 vss rhigh w=2u l=331.1u b=0
xrt18 c18 c17 vss rhigh w=2u l=331.1u b=0
xrt19 c19 c18 vss rhigh w=2u l=331.1u b=0
xrt20 c20 c19 vss rhigh w=2u l=331.1u b=0
xrt21 c21 c20 vss rhigh w=2u l=331.1u b=0
xrt22 c22 c21 vss rhigh w=2u l=331.1u b=0
xrt23 c23 c22 vss rhigh w=2u l=331.1u b=0
xrt24 c24 c23 vss rhigh w=2u l=331.1u b=0
xrt25 c25 c24 vss rhigh w=2u l=331.1u b=0
xrt26 c26 c25 vss rhigh w=2u l=331.1u b=0
xrt27 c27 c26 vss rhigh w=2u l=331.1u b=0
xrt28 c28 c27 vss rhigh w=2u l=331.1u b=0
xrt29 c29 c28 vss rhigh w=2u l=331.1u b=0
xrt30 c30 c29 vss rhigh w=2u l=331.1u b=0
xrt31 c31 c30 vss rhigh w=2u l=331.1u b=0
xrt32 c32 c31 vss rhigh w=2u l=331.1u b=0
xrt33 c33 c32 vss rhigh w=2u l=331.1u b=0
xrt34 c34 c33 vss rhigh w=2u l=331.1u b=0
xrt35 c35 c34 vss rhigh w=2u l=331.1u b=0
xrt36 c36 c35 vss rhigh w=2u l=331.1u b=0
xrt37 c37 c36 vss rhigh w=2u l=331.1u b=0
xrt38 c38 c37 vss rhigh w=2u l=331.1u b=0
xrt39 c39 c38 vss rhigh w=2u l=331.1u b=0
xrt40 top c39 vss rhigh w=2u l=331.1u b=0

.ends refdiv
