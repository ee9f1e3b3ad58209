* arum_gyre

.subckt arum_gyre vdd vss vref clk rst_n in_p in_n out_p out_n vcm done
+ code0 code1 code2 code3 code4 code5 code6

* filter core
xladder in_p in_n out_p out_n vcore vss ladder
xvcm vcm vcore vss vcm_ref

* calibration replica and comparator
xrefdiv vref done rst_hi step_a step_b step_c vss refdiv
xreplica rst_hi step_a step_b step_c vcm_rep settle settle_n straight straight_n cross cross_n
+ cap_p cap_n vcore vss replica
xcomparator cap_p cap_n cmp_clk cmp vdd vss comparator

* the replica's own common-mode source, off after done
xvcmcal vcm vcm_rep done done_n vcore vss vcm_cal
xdonen done_n done vdd vss sg13g2_inv_1

* core rail, set by the current that the code asks of a unit inverter
xdac vref code0 code1 code2 code3 code4 code5 code6
+ code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 vdac vss dac
xgmref vdac vref vset vdd vss gm_ref
xregulator vset vref vcore vdd vss regulator

* reset held until vref is up
* A search run before vref arrives keeps wrong bits, so the logic sees rst_n only
* once vref_ok is high; its 64-cycle wait then covers the rail's start-up.
xvrefok vref vref_ok vdd vss vref_ok
xrstgate rst_int rst_n vref_ok vdd vss sg13g2_and2_1

* calibration logic, its pins buffered on vdd
xlogic clk rst_int cmp code0 code1 code2 code3 code4 code5 code6
+ code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6
+ settle settle_n straight straight_n cross cross_n cmp_clk done vdd vss cal_sar

* wire loads
* vcore and vcm run the length of the ladder, about 1 mm each
xwvcore vcore vss cparasitic c=150f
xwvcm vcm vss cparasitic c=150f
xwvdac vdac vss cparasitic c=20f
xwvset vset vss cparasitic c=20f
xwcapp cap_p vss cparasitic c=20f
xwcapn cap_n vss cparasitic c=20f
xwsettle settle vss cparasitic c=40f
xwsettlen settle_n vss cparasitic c=40f
xwstraight straight vss cparasitic c=40f
xwstraightn straight_n vss cparasitic c=40f
xwcross cross vss cparasitic c=40f
xwcrossn cross_n vss cparasitic c=40f
xwcmpclk cmp_clk vss cparasitic c=20f
xwdonen done_n vss cparasitic c=20f
xwvrefok vref_ok vss cparasitic c=20f
xwrstint rst_int vss cparasitic c=20f

.ends arum_gyre
