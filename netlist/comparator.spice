* comparator

.subckt comparator in_p in_n clk out vdd vss

* clock inverter, drives the tail and the reset devices
xmi1 clk_n clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi2 clk_n clk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tail, on while clk is high
* 0.3/4 keeps the pair near weak inversion, where its gm/I is high: the drains then
* integrate a larger difference before the latch fires, and the latch's own offset
* counts less at the input (with a 0.5/0.13 tail the offset sigma was 1.5 mV)
xmt tail clk_n vdd vdd sg13_lv_pmos w=0.3u l=4u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* reset of the tail while clk is low
* with the tail held at vss the idle pair has no inverted channel, so its gate
* tunnelling conductance on each plate of the integrating capacitor stays under 50 pS
xmr0 tail clk_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* input pair
* 16/2 each: 32 um2 for 0.4 mV sigma a device
xm1 x1 in_p tail vdd sg13_lv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm2 x2 in_n tail vdd sg13_lv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* load on the pair's drains
* the pair's inversion charge is drawn from these nodes as the tail rises; without them
* the drains dipped to -0.6 V, and with 100 fF the dip stays above -0.1 V
xcx1 x1 vss cap_cmim w=8.2u l=8.2u
xcx2 x2 vss cap_cmim w=8.2u l=8.2u

* regenerative pair, pMOS
xm3 o1 o2 x1 vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4 o2 o1 x2 vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* regenerative pair, nMOS
xm5 o1 o2 vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm6 o2 o1 vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset to vss while clk is low
xmr1 x1 clk_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr2 x2 clk_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr3 o1 clk_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmr4 o2 clk_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* buffers, so the regenerative nodes see the same load whatever the latch holds
* weak first nMOS: threshold 0.69 V at tt (0.55 to 0.85 V over the corners), because
* both regenerative nodes rise together before they split and must not set the latch
xmb1 r_n o1 vss vss sg13_lv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmb2 r_n o1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb3 s_n o2 vss vss sg13_lv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmb4 s_n o2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb5 r r_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb6 r r_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb7 s s_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb8 s s_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch: cross-coupled inverters, set and reset by nMOS pull-downs
* a workaround: a NAND latch here, with nodes of a few fF, was settled by the solver
* in its other state within one time step, so these inverters are long and slow
xmq1 q qb vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmq2 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmq3 qb q vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmq4 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmq5 qb s vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmq6 q r vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output inverter on qb, out = q
xmo1 out qb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmo2 out qb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire load
xwq q vss cparasitic c=5f
xwqb qb vss cparasitic c=5f
* short local wires; without them the regenerative and buffer nodes were device
* capacitance alone, and at ss, 0 C and 1.32 V the solver's step collapsed in a slow
* regeneration (comparator_offset, 0.34 V common mode)
xwo1 o1 vss cparasitic c=2f
xwo2 o2 vss cparasitic c=2f
xwrn r_n vss cparasitic c=2f
xwsn s_n vss cparasitic c=2f
xwr r vss cparasitic c=2f
xws s vss cparasitic c=2f
xwt tail vss cparasitic c=3f
xwc clk_n vss cparasitic c=3f

.ends comparator
