* vcm_ref

.subckt vcm_ref vcm vcore vss

* diode-connected unit inverter
* same unit devices and stack as the ladder's input inverters, so vcm tracks their switching point
xmna vcm vcm sn vss sg13_lv_nmos w=0.6u l=120u as=0.288p ad=0.288p ps=2.16u pd=2.16u
xmnb sn vcm vss vss sg13_lv_nmos w=0.6u l=120u as=0.288p ad=0.288p ps=2.16u pd=2.16u
xmp vcm vcm vcore vcore sg13_lv_pmos w=3u l=18u as=1.44p ad=1.44p ps=6.96u pd=6.96u

* decoupling
* 4 pF against the 8 MOhm output resistance puts the corner near 5 Hz, below the band's noise weight
xc1 vcm vss cap_cmim w=51.6u l=51.6u

* wire load
xcw vcm vss cparasitic c=30f

.ends vcm_ref
