* vcm_cal

.subckt vcm_cal vcm vcm_cal done done_n vcore vss

* diode-connected inverter, 48 fingers of the ladder's unit
* Fingers of the unit's own width and length keep the switching point on vcm_ref's.
* 48 rather than 32: the replica's 40 pF of coupling capacitors and the fingers' own gates
* settle with a time constant near 70 us at ss_0C code 96 with 32 fingers, which left
* 0.29 mV of a 64-to-96 step unsettled at the end of settle; 48 leave 0.18 mV.
xmna vcm_cal vcm_cal sn vss sg13_lv_nmos w=28.8u l=120u ng=48 as=5.652p ad=5.472p ps=48.84u pd=47.04u
xmnb sn vcm_cal foot vss sg13_lv_nmos w=28.8u l=120u ng=48 as=5.652p ad=5.472p ps=48.84u pd=47.04u
xmp vcm_cal vcm_cal head vcore sg13_lv_pmos w=144u l=18u ng=48 as=28.26p ad=27.36p ps=168.84u pd=162.24u

* power switches, open after done
* The header sees only the rail (0.55 to 0.70 V) as gate drive; a single 8 um finger
* dropped 0.18 mV at ss_0C and pulled the switching point 0.1 mV low. Eight fingers of
* 4 um drop 0.06 mV at the 0.15 uA that 48 fingers draw there.
xmf foot done_n vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmh head done vcore vcore sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* hand the replica's gates to vcm after done, so they never float
xmv vcm_cal done vcm vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* wire load
xcw vcm_cal vss cparasitic c=20f

.ends vcm_cal
