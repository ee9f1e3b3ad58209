* regulator

* The loop closes here, from the sense inverter to the amplifier's feedback input, so
* that the loop bench can open it at the same place.
.subckt regulator vset vref vcore vdd vss
xcore vset sense sense vref vcore vdd vss regulator_core
.ends regulator

.subckt regulator_core vset vfb sense vref vcore vdd vss

* tail bias from vref
* follower 1u x 10u: its source sits about 0.18 V below vref at 4 nA
xms pb vref xb vss sg13_lv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
* 100 MOhm, about 4 nA, one serpentine of 31 mm
xrbias xb vss vss rhigh w=0.5u l=1000u b=30
* mirror 2u x 20u, 1:1 into the tail
xmb pb pb vdd vdd sg13_lv_pmos w=2u l=20u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xmt tail pb vdd vdd sg13_lv_pmos w=2u l=20u as=0.96p ad=0.96p ps=4.96u pd=4.96u

* input pair, vset on the mirror side
* 4u x 10u: weak inversion, Avt/sqrt(WL) = 0.35 mV. The bulk on vdd raises Vsg, which
* leaves the drains room at the lowest switching point, 0.22 V at ff_70C.
xm1 dd vset tail vdd sg13_lv_pmos w=4u l=10u as=1.92p ad=1.92p ps=8.96u pd=8.96u
xm2 oa vfb tail vdd sg13_lv_pmos w=4u l=10u as=1.92p ad=1.92p ps=8.96u pd=8.96u
* load mirror 0.5u x 100u: Vgs about 0.13 V at ff_70C and 2 nA, so the diode is not
* starved of drain voltage
xm3 dd dd vss vss sg13_lv_nmos w=0.5u l=100u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm4 oa dd vss vss sg13_lv_nmos w=0.5u l=100u as=0.24p ad=0.24p ps=1.96u pd=1.96u

* gain stage and pass mirror
* 0.5u x 66u: the long gate lifts oa at ff_70C and light load, where a 33u gate (with
* a 1:32 mirror) left the 0.2 V rail 16 mV high. The small gate keeps the pole at oa high.
xmg pg oa vss vss sg13_lv_nmos w=0.5u l=66u as=0.24p ad=0.24p ps=1.96u pd=1.96u
* 1:24 of 1u x 0.5u fingers: about 9 nA in the diode at code 64 (tt_27C)
xmd pg pg vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.48p ad=0.48p ps=2.96u pd=2.96u
* Keep the fingers: in this model one 32u-wide finger gave less current than a 16u one.
xmp vcore pg vdd vdd sg13_lv_pmos w=24u l=0.5u ng=24 as=11.52p ad=11.52p ps=71.04u pd=71.04u

* sense inverter, the ladder's unit, diode-connected
* The loop holds its switching point on gm_ref's, so it carries Iref, and so does
* every unit inverter on vcore whose input sits at vcm.
xmsa sense sense ssn vss sg13_lv_nmos w=0.6u l=120u as=0.288p ad=0.288p ps=2.16u pd=2.16u
xmsb ssn sense vss vss sg13_lv_nmos w=0.6u l=120u as=0.288p ad=0.288p ps=2.16u pd=2.16u
xmsp sense sense vcore vcore sg13_lv_pmos w=3u l=18u as=1.44p ad=1.44p ps=6.96u pd=6.96u
xwsense sense vss cparasitic c=10f

* bleed, eight units of 1 MOhm
* a load that keeps the pass device's gm up when the core draws little
xrb1 vcore b1 vss rhigh w=0.5u l=77u b=3
xrb2 b1 b2 vss rhigh w=0.5u l=77u b=3
xrb3 b2 b3 vss rhigh w=0.5u l=77u b=3
xrb4 b3 b4 vss rhigh w=0.5u l=77u b=3
xrb5 b4 b5 vss rhigh w=0.5u l=77u b=3
xrb6 b5 b6 vss rhigh w=0.5u l=77u b=3
xrb7 b6 b7 vss rhigh w=0.5u l=77u b=3
xrb8 b7 vss vss rhigh w=0.5u l=77u b=3

* compensation
* The gain stage does not invert, so a capacitor from oa to vcore is positive feedback.
* The Miller capacitor returns into the mirror diode instead, and the mirror inverts it.
xcc vcore dd cap_cmim w=10u l=10u
* 1.2 pF and 15 MOhm at oa: a zero near 9 kHz, about where the rail pole sits at light load
xca oa caz cap_cmim w=28u l=28u
xrz caz vss vss rhigh w=0.5u l=150u b=30

* decoupling, 1 pF beside the 7 to 12 pF that the core blocks present above 10 kHz
xcl vcore vss cap_cmim w=26u l=26u

.ends regulator_core
