* vcm_cal

.subckt vcm_cal vcm vcm_cal done done_n vcore vss

* diode-connected inverter on dn, 32 fingers of the ladder's unit
* Fingers of the unit's own width and length keep the switching point on vcm_ref's,
* while the replica's 40 pF of coupling capacitors settle within a few cycles at ss_0C.
xmna dn dn sn vss sg13_lv_nmos w=19.2u l=120u ng=32 as=3.828p ad=3.648p ps=33.16u pd=31.36u
xmnb sn dn foot vss sg13_lv_nmos w=19.2u l=120u ng=32 as=3.828p ad=3.648p ps=33.16u pd=31.36u
xmp dn dn head vcore sg13_lv_pmos w=96u l=18u ng=32 as=19.14p ad=18.24p ps=114.76u pd=108.16u

* power switches, open after done
* The header sees only the rail (0.44 to 0.70 V) as gate drive; a single 8 um finger
* dropped 0.18 mV at ss_0C and pulled the switching point 0.1 mV low. Eight fingers of
* 4 um drop 0.05 mV at the 0.1 uA that the inverter draws there.
xmf foot done_n vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmh head done vcore vcore sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* output switch, open after done
* The off stack still leaks through the footer; with the inverter wired straight to
* vcm_cal that leakage reached vcm after done and held it 7 mV below vcm_ref's own
* level at ff_70C. It carries only the coupling capacitors' charge, so it adds no offset.
xmo dn done_n vcm_cal vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* hold the inverter's own node at vss after done
* otherwise it floats on leakage alone, and the held circuit's operating point did not
* converge at ss_0C; at vss the nMOS stack is fully off
* 10 um long, so it discharges the node's gates slowly; at 0.13 um the regulator bench
* stopped at the done edge ('timestep too small', tt_27C code 127), cause not traced
xmz dn done vss vss sg13_lv_nmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* hand the replica's gates to vcm after done, so they never float
xmv vcm_cal done vcm vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* wire load
xcwd dn vss cparasitic c=10f
xcw vcm_cal vss cparasitic c=20f

.ends vcm_cal
