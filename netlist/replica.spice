* replica

.subckt replica rst_hi step_a step_b step_c vcm settle settle_n straight straight_n cross cross_n
+ cap_p cap_n vcore vss

* input inverter, in_p to out_n
* the unit ota's input devices, so Gm follows the ladder's
xma1 out_n in_p sa1 vss sg13_lv_nmos w=0.6u l=120u as=0.288p ad=0.288p ps=2.16u pd=2.16u
xma2 sa1 in_p vss vss sg13_lv_nmos w=0.6u l=120u as=0.288p ad=0.288p ps=2.16u pd=2.16u
xma3 out_n in_p vcore vcore sg13_lv_pmos w=3u l=18u as=1.44p ad=1.44p ps=6.96u pd=6.96u

* input inverter, in_n to out_p
xmb1 out_p in_n sb1 vss sg13_lv_nmos w=0.6u l=120u as=0.288p ad=0.288p ps=2.16u pd=2.16u
xmb2 sb1 in_n vss vss sg13_lv_nmos w=0.6u l=120u as=0.288p ad=0.288p ps=2.16u pd=2.16u
xmb3 out_p in_n vcore vcore sg13_lv_pmos w=3u l=18u as=1.44p ad=1.44p ps=6.96u pd=6.96u

* common-mode inverters, 1/23 of the input gm at tt (1/52 ss_0C, 1/8 ff_70C)
* thick-oxide nMOS: a thin-oxide inverter at 1/8 of the input gm (nMOS 16 x 0.15/60)
* tunnels 2.7 nS (6 nS at ff_70C) from its output, a leak across the integrating
* capacitor; with four of them the trial balanced 17 % low at tt
* nMOS 8/16 hv: the weak W/L puts the output common mode near 0.55 vcore, where the
* input inverters' output conductance is lowest at ff_70C; 128 um2 against mismatch
* pMOS 8 x 0.75/9: the unit ota's common-mode pMOS at four times the series count

* diode-connected, on out_n
xmcn out_n out_n vss vss sg13_hv_nmos w=8u l=16u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmcp1 out_n out_n tc1 vcore sg13_lv_pmos w=0.75u l=9u as=0.36p ad=0.36p ps=2.46u pd=2.46u
xmcp2 tc1 out_n tc2 vcore sg13_lv_pmos w=0.75u l=9u as=0.36p ad=0.36p ps=2.46u pd=2.46u
xmcp3 tc2 out_n tc3 vcore sg13_lv_pmos w=0.75u l=9u as=0.36p ad=0.36p ps=2.46u pd=2.46u
xmcp4 tc3 out_n tc4 vcore sg13_lv_pmos w=0.75u l=9u as=0.36p ad=0.36p ps=2.46u pd=2.46u
xmcp5 tc4 out_n tc5 vcore sg13_lv_pmos w=0.75u l=9u as=0.36p ad=0.36p ps=2.46u pd=2.46u
xmcp6 tc5 out_n tc6 vcore sg13_lv_pmos w=0.75u l=9u as=0.36p ad=0.36p ps=2.46u pd=2.46u
xmcp7 tc6 out_n tc7 vcore sg13_lv_pmos w=0.75u l=9u as=0.36p ad=0.36p ps=2.46u pd=2.46u
xmcp8 tc7 out_n vcore vcore sg13_lv_pmos w=0.75u l=9u as=0.36p ad=0.36p ps=2.46u pd=2.46u

* cross-coupled, out_n drives out_p
xmdn out_p out_n vss vss sg13_hv_nmos w=8u l=16u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmdp1 out_p out_n td1 vcore sg13_lv_pmos w=0.75u l=9u as=0.36p ad=0.36p ps=2.46u pd=2.46u
xmdp2 td1 out_n td2 vcore sg13_lv_pmos w=0.75u l=9u as=0.36p ad=0.36p ps=2.46u pd=2.46u
xmdp3 td2 out_n td3 vcore sg13_lv_pmos w=0.75u l=9u as=0.36p ad=0.36p ps=2.46u pd=2.46u
xmdp4 td3 out_n td4 vcore sg13_lv_pmos w=0.75u l=9u as=0.36p ad=0.36p ps=2.46u pd=2.46u
xmdp5 td4 out_n td5 vcore sg13_lv_pmos w=0.75u l=9u as=0.36p ad=0.36p ps=2.46u pd=2.46u
xmdp6 td5 out_n td6 vcore sg13_lv_pmos w=0.75u l=9u as=0.36p ad=0.36p ps=2.46u pd=2.46u
xmdp7 td6 out_n td7 vcore sg13_lv_pmos w=0.75u l=9u as=0.36p ad=0.36p ps=2.46u pd=2.46u
xmdp8 td7 out_n vcore vcore sg13_lv_pmos w=0.75u l=9u as=0.36p ad=0.36p ps=2.46u pd=2.46u

* cross-coupled, out_p drives out_n
xmen out_n out_p vss vss sg13_hv_nmos w=8u l=16u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmep1 out_n out_p te1 vcore sg13_lv_pmos w=0.75u l=9u as=0.36p ad=0.36p ps=2.46u pd=2.46u
xmep2 te1 out_p te2 vcore sg13_lv_pmos w=0.75u l=9u as=0.36p ad=0.36p ps=2.46u pd=2.46u
xmep3 te2 out_p te3 vcore sg13_lv_pmos w=0.75u l=9u as=0.36p ad=0.36p ps=2.46u pd=2.46u
xmep4 te3 out_p te4 vcore sg13_lv_pmos w=0.75u l=9u as=0.36p ad=0.36p ps=2.46u pd=2.46u
xmep5 te4 out_p te5 vcore sg13_lv_pmos w=0.75u l=9u as=0.36p ad=0.36p ps=2.46u pd=2.46u
xmep6 te5 out_p te6 vcore sg13_lv_pmos w=0.75u l=9u as=0.36p ad=0.36p ps=2.46u pd=2.46u
xmep7 te6 out_p te7 vcore sg13_lv_pmos w=0.75u l=9u as=0.36p ad=0.36p ps=2.46u pd=2.46u
xmep8 te7 out_p vcore vcore sg13_lv_pmos w=0.75u l=9u as=0.36p ad=0.36p ps=2.46u pd=2.46u

* diode-connected, on out_p
xmfn out_p out_p vss vss sg13_hv_nmos w=8u l=16u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmfp1 out_p out_p tf1 vcore sg13_lv_pmos w=0.75u l=9u as=0.36p ad=0.36p ps=2.46u pd=2.46u
xmfp2 tf1 out_p tf2 vcore sg13_lv_pmos w=0.75u l=9u as=0.36p ad=0.36p ps=2.46u pd=2.46u
xmfp3 tf2 out_p tf3 vcore sg13_lv_pmos w=0.75u l=9u as=0.36p ad=0.36p ps=2.46u pd=2.46u
xmfp4 tf3 out_p tf4 vcore sg13_lv_pmos w=0.75u l=9u as=0.36p ad=0.36p ps=2.46u pd=2.46u
xmfp5 tf4 out_p tf5 vcore sg13_lv_pmos w=0.75u l=9u as=0.36p ad=0.36p ps=2.46u pd=2.46u
xmfp6 tf5 out_p tf6 vcore sg13_lv_pmos w=0.75u l=9u as=0.36p ad=0.36p ps=2.46u pd=2.46u
xmfp7 tf6 out_p tf7 vcore sg13_lv_pmos w=0.75u l=9u as=0.36p ad=0.36p ps=2.46u pd=2.46u
xmfp8 tf7 out_p vcore vcore sg13_lv_pmos w=0.75u l=9u as=0.36p ad=0.36p ps=2.46u pd=2.46u

* gate tunnelling compensation
* the input inverter draws tens of pA from each floating gate, and Gm moves 1.4 % a mV
* of input common mode; the overlap tunnelling of 120 um of minimum-length pMOS returns
* that current, so the gates drift by well under 1 mV over a trial (96 um left -1.6 mV
* at ff_70C and 144 um +2.5 mV, replica_ramp bench)
xmtp1 vcore in_p vcore vcore sg13_lv_pmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xmtp2 vcore in_p vcore vcore sg13_lv_pmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xmtp3 vcore in_p vcore vcore sg13_lv_pmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xmtp4 vcore in_p vcore vcore sg13_lv_pmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xmtp5 vcore in_p vcore vcore sg13_lv_pmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xmtn1 vcore in_n vcore vcore sg13_lv_pmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xmtn2 vcore in_n vcore vcore sg13_lv_pmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xmtn3 vcore in_n vcore vcore sg13_lv_pmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xmtn4 vcore in_n vcore vcore sg13_lv_pmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xmtn5 vcore in_n vcore vcore sg13_lv_pmos w=24u l=0.13u as=8.16p ad=8.16p ps=48.68u pd=48.68u

* integrating capacitor, 19.62 pF in two halves of opposite orientation
* charge sharing with the output nodes, at the first connection and at the chopper swap,
* counts their capacitance against the trial, so the value is set by simulation for a
* balance at the ladder's Gm/C at tt rather than 9.55 pF less the parasitics
xci1 cap_p cap_n cap_cmim w=80.87u l=80.87u
xci2 cap_n cap_p cap_cmim w=80.87u l=80.87u

* input coupling capacitors, top plate on the gate
* 20 pF against 0.7 pF on each gate: attenuation 0.966 at tt, within 0.7 % over the corners
xccp in_p far_p cap_cmim w=115.5u l=115.5u
xccn in_n far_n cap_cmim w=115.5u l=115.5u

* switches
* 0.3/0.13 nMOS throughout, without dummies: a dummy held on across the trial tunnels
* 0.2 pA (tt) to 2 pA (ff_70C) into a floating gate, while the hold switches' own charge
* moves the gates' common mode by about 0.1 mV

* output short, in settle and in the hold cycle
* straight_n and cross_n are both high only outside the two integrating phases; without
* the second path the open outputs part by 100 mV during the hold (tt), so the OTA
* would start each settle away from its idle point
xms out_p settle out_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmz1 out_p straight_n zmid vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmz2 zmid cross_n out_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* chopper
xmk1 out_p straight cap_p vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmk2 out_n straight cap_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmk3 out_p cross cap_n vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmk4 out_n cross cap_p vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* reset of cap_p to vss
* a tee: while the trial runs, rmid sits at rst_hi, so the switch on cap_p is held at a
* negative gate-source voltage instead of 0 V, which leaks 126 pA at ff_70C
xmr1 cap_p settle rmid vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmr2 rmid settle vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmr3 rmid settle_n rst_hi vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* reset of cap_n to rst_hi
xmr4 cap_n settle rst_hi vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* input hold
xmh1 in_p settle vcm vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmh2 in_n settle vcm vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* far plates of the coupling capacitors
xmf1 far_p settle step_b vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmf2 far_p straight step_a vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmf3 far_p cross step_c vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmf4 far_n settle step_b vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmf5 far_n straight step_c vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmf6 far_n cross step_a vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* wire load
xwp cap_p vss cparasitic c=20f
xwn cap_n vss cparasitic c=20f
xwop out_p vss cparasitic c=10f
xwon out_n vss cparasitic c=10f

.ends replica
