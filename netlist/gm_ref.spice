* gm_ref

* The loop closes here, from the resistor's top to the amplifier's feedback input, so
* that the loop bench can open it at the same place.
.subckt gm_ref vdac vref vset vdd vss
xcore vdac vr vr vref vset vdd vss gm_ref_core
.ends gm_ref

.subckt gm_ref_core vdac vfb vr vref vset vdd vss

* tail bias from vref
* follower 1u x 10u: its source sits about 0.18 V below vref at 4 nA
xms pb vref xb vss sg13_lv_nmos w=1u l=10u as=0.48p ad=0.48p ps=2.96u pd=2.96u
* 100 MOhm, about 4 nA, one serpentine of 31 mm
xrbias xb vss vss rhigh w=0.5u l=1000u b=30
* mirror 2u x 20u, 1:1 into the tail
xmb pb pb vdd vdd sg13_lv_pmos w=2u l=20u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xmt tail pb vdd vdd sg13_lv_pmos w=2u l=20u as=0.96p ad=0.96p ps=4.96u pd=4.96u

* input pair, vdac on the mirror side
* 4u x 10u with the bulk on vdd: Avt/sqrt(WL) = 0.35 mV against a vdac of 65 to
* 215 mV, and the raised Vsg keeps the tail high enough for oa at ss_0C code 127
xm1 dd vdac tail vdd sg13_lv_pmos w=2u l=20u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xm2 oa vfb tail vdd sg13_lv_pmos w=2u l=20u as=0.96p ad=0.96p ps=4.96u pd=4.96u
* load mirror 0.5u x 100u, as in the regulator
xm3 dd dd vss vss sg13_lv_nmos w=0.5u l=100u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xm4 oa dd vss vss sg13_lv_nmos w=0.5u l=100u as=0.24p ad=0.24p ps=1.96u pd=1.96u

* follower, Iref = vr / rv
* 1u x 4u: Vgs lifts oa clear of the load mirror's knee at ff_70C code 0, and stays
* low enough at ss_0C code 127 for the tail's headroom
xmx dm oa vr vss sg13_lv_nmos w=0.5u l=20u as=0.24p ad=0.24p ps=1.96u pd=1.96u
xrv vr vss gm_ref_rv

* dominant pole at oa, 1 pF: about 7 kHz of loop bandwidth
xcc oa vss cap_cmim w=26u l=26u

* mirror onto the reference inverter, 1:1
* 2u x 20u: long, so vdd and vtop barely move the copy
xmd dm dm vdd vdd sg13_lv_pmos w=2u l=20u as=0.96p ad=0.96p ps=4.96u pd=4.96u
xmc vtop dm vdd vdd sg13_lv_pmos w=2u l=20u as=0.96p ad=0.96p ps=4.96u pd=4.96u

* reference inverter, the ladder's unit, diode-connected
* vset is its switching point at Iref; the regulator's sense inverter on vcore matches it
xmna vset vset sn vss sg13_lv_nmos w=0.6u l=120u as=0.288p ad=0.288p ps=2.16u pd=2.16u
xmnb sn vset vss vss sg13_lv_nmos w=0.6u l=120u as=0.288p ad=0.288p ps=2.16u pd=2.16u
xmp vset vset vtop vtop sg13_lv_pmos w=3u l=18u as=1.44p ad=1.44p ps=6.96u pd=6.96u

* wire loads
xwvr vr vss cparasitic c=10f
xwvtop vtop vss cparasitic c=10f

.ends gm_ref_core

* Rv alone, so that a bench can hold a copy of it
.subckt gm_ref_rv a vss
* 22.9 MOhm at tt_27C, ten runs of 700 um: 5.9 nA at code 59
xr a vss vss rhigh w=0.5u l=700u b=9
.ends gm_ref_rv
