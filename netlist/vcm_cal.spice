* vcm_cal

.subckt vcm_cal vcm vcm_cal done done_n vcore vss

* diode-connected inverter, 32 fingers of the ladder's unit
* Fingers of the unit's own width and length keep the switching point on vcm_ref's,
* while the replica's 40 pF of coupling capacitors settle within a few cycles at ss_0C.
xmna vcm_cal vcm_cal sn vss sg13_lv_nmos w=19.2u l=120u ng=32 as=3.828p ad=3.648p ps=33.16u pd=31.36u
xmnb sn vcm_cal foot vss sg13_lv_nmos w=19.2u l=120u ng=32 as=3.828p ad=3.648p ps=33.16u pd=31.36u
xmp vcm_cal vcm_cal head vcore sg13_lv_pmos w=96u l=18u ng=32 as=19.14p ad=18.24p ps=114.76u pd=108.16u

* power switches, open after done
* wide, so each drops well under a millivolt at the 0.2 uA that the inverter draws
xmf foot done_n vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmh head done vcore vcore sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* hand the replica's gates to vcm after done, so they never float
xmv vcm_cal done vcm vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* wire load
xcw vcm_cal vss cparasitic c=20f

.ends vcm_cal
