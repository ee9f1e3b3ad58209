* ota

.subckt ota in_p in_n out_p out_n vcore vss

* input inverter, in_p to out_n
* nMOS 2 x 0.6/120 in series: W/L 1/400 keeps the ff_70C rail above 0.40 V at 216 nS.
* A gate under about 0.5 um wide tunnels as if 0.7 um wide, so the doubled width left
* the OTA's Go at ff_70C near 5 nS while Gm doubled
* pMOS 3/18: W/L 1/6 centres the switching point near 0.45 vcore
xmn1a out_n in_p sn1 vss sg13_lv_nmos w=0.6u l=120u as=0.288p ad=0.288p ps=2.16u pd=2.16u
xmn1b sn1 in_p vss vss sg13_lv_nmos w=0.6u l=120u as=0.288p ad=0.288p ps=2.16u pd=2.16u
xmp1 out_n in_p vcore vcore sg13_lv_pmos w=3u l=18u as=1.44p ad=1.44p ps=6.96u pd=6.96u

* input inverter, in_n to out_p
xmn2a out_p in_n sn2 vss sg13_lv_nmos w=0.6u l=120u as=0.288p ad=0.288p ps=2.16u pd=2.16u
xmn2b sn2 in_n vss vss sg13_lv_nmos w=0.6u l=120u as=0.288p ad=0.288p ps=2.16u pd=2.16u
xmp2 out_p in_n vcore vcore sg13_lv_pmos w=3u l=18u as=1.44p ad=1.44p ps=6.96u pd=6.96u

* diode-connected common-mode inverter on out_n, half the input gm
* Half size is the least that holds each OTA's common-mode gain at -1; smaller ones
* leave the ladder's common mode without damping.
* 4 x 0.3/60 nMOS: narrow, because each nMOS gate on an output node adds gate
* tunnelling conductance to a ladder node, and below 0.5 um that grows with length only
* 2 x 3/18 pMOS, the input unit: the pMOS tunnels five times less, so it keeps its
* full unit size, which holds its flicker noise in check
xmn3a out_n out_n sn3a vss sg13_lv_nmos w=0.3u l=60u as=0.144p ad=0.144p ps=1.56u pd=1.56u
xmn3b sn3a out_n sn3b vss sg13_lv_nmos w=0.3u l=60u as=0.144p ad=0.144p ps=1.56u pd=1.56u
xmn3c sn3b out_n sn3c vss sg13_lv_nmos w=0.3u l=60u as=0.144p ad=0.144p ps=1.56u pd=1.56u
xmn3d sn3c out_n vss vss sg13_lv_nmos w=0.3u l=60u as=0.144p ad=0.144p ps=1.56u pd=1.56u
xmp3a out_n out_n sp3 vcore sg13_lv_pmos w=3u l=18u as=1.44p ad=1.44p ps=6.96u pd=6.96u
xmp3b sp3 out_n vcore vcore sg13_lv_pmos w=3u l=18u as=1.44p ad=1.44p ps=6.96u pd=6.96u

* cross-coupled common-mode inverter, out_n drives out_p
xmn4a out_p out_n sn4a vss sg13_lv_nmos w=0.3u l=60u as=0.144p ad=0.144p ps=1.56u pd=1.56u
xmn4b sn4a out_n sn4b vss sg13_lv_nmos w=0.3u l=60u as=0.144p ad=0.144p ps=1.56u pd=1.56u
xmn4c sn4b out_n sn4c vss sg13_lv_nmos w=0.3u l=60u as=0.144p ad=0.144p ps=1.56u pd=1.56u
xmn4d sn4c out_n vss vss sg13_lv_nmos w=0.3u l=60u as=0.144p ad=0.144p ps=1.56u pd=1.56u
xmp4a out_p out_n sp4 vcore sg13_lv_pmos w=3u l=18u as=1.44p ad=1.44p ps=6.96u pd=6.96u
xmp4b sp4 out_n vcore vcore sg13_lv_pmos w=3u l=18u as=1.44p ad=1.44p ps=6.96u pd=6.96u

* cross-coupled common-mode inverter, out_p drives out_n
xmn5a out_n out_p sn5a vss sg13_lv_nmos w=0.3u l=60u as=0.144p ad=0.144p ps=1.56u pd=1.56u
xmn5b sn5a out_p sn5b vss sg13_lv_nmos w=0.3u l=60u as=0.144p ad=0.144p ps=1.56u pd=1.56u
xmn5c sn5b out_p sn5c vss sg13_lv_nmos w=0.3u l=60u as=0.144p ad=0.144p ps=1.56u pd=1.56u
xmn5d sn5c out_p vss vss sg13_lv_nmos w=0.3u l=60u as=0.144p ad=0.144p ps=1.56u pd=1.56u
xmp5a out_n out_p sp5 vcore sg13_lv_pmos w=3u l=18u as=1.44p ad=1.44p ps=6.96u pd=6.96u
xmp5b sp5 out_p vcore vcore sg13_lv_pmos w=3u l=18u as=1.44p ad=1.44p ps=6.96u pd=6.96u

* diode-connected common-mode inverter on out_p
xmn6a out_p out_p sn6a vss sg13_lv_nmos w=0.3u l=60u as=0.144p ad=0.144p ps=1.56u pd=1.56u
xmn6b sn6a out_p sn6b vss sg13_lv_nmos w=0.3u l=60u as=0.144p ad=0.144p ps=1.56u pd=1.56u
xmn6c sn6b out_p sn6c vss sg13_lv_nmos w=0.3u l=60u as=0.144p ad=0.144p ps=1.56u pd=1.56u
xmn6d sn6c out_p vss vss sg13_lv_nmos w=0.3u l=60u as=0.144p ad=0.144p ps=1.56u pd=1.56u
xmp6a out_p out_p sp6 vcore sg13_lv_pmos w=3u l=18u as=1.44p ad=1.44p ps=6.96u pd=6.96u
xmp6b sp6 out_p vcore vcore sg13_lv_pmos w=3u l=18u as=1.44p ad=1.44p ps=6.96u pd=6.96u

.ends ota
