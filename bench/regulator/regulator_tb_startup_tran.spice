* regulator start-up and code steps
.include netlist/ladder.spice

* core load as at the top level
* The replica's lines sit at their settle levels, and done_in powers vcm_cal while it
* is low, as during the calibration.
.subckt core_load vcore done_in vref vdd vss
xladder in_p in_n out_p out_n vcore vss ladder
xvcm vcm vcore vss vcm_ref
xrefdiv vref done rst_hi step_a step_b step_c vss refdiv
xreplica rst_hi step_a step_b step_c vcm_rep settle settle_n straight straight_n cross cross_n
+ cap_p cap_n vcore vss replica
xvcmcal vcm vcm_rep done done_n vcore vss vcm_cal

* ladder input around vcm through 100 kOhm a side, output load 2 pF a side
ecm cm_src vss vcm vss 1
rsp cm_src in_p 100k
rsn cm_src in_n 100k
clp out_p vss 2p
cln out_n vss 2p

* replica lines and done from kit cells
xbsettle settle vdd vdd vss sg13g2_buf_1
xbsettlen settle_n vss vdd vss sg13g2_buf_1
xbstraight straight vss vdd vss sg13g2_buf_1
xbstraightn straight_n vdd vdd vss sg13g2_buf_1
xbcross cross vss vdd vss sg13g2_buf_1
xbcrossn cross_n vdd vdd vss sg13g2_buf_1
xbdone done done_in vdd vss sg13g2_buf_1
xdonen done_n done vdd vss sg13g2_inv_1

* wire loads of the top level
xwvcm vcm vss cparasitic c=150f
xwcapp cap_p vss cparasitic c=20f
xwcapn cap_n vss cparasitic c=20f
xwsettle settle vss cparasitic c=40f
xwsettlen settle_n vss cparasitic c=40f
xwstraight straight vss cparasitic c=40f
xwstraightn straight_n vss cparasitic c=40f
xwcross cross vss cparasitic c=40f
xwcrossn cross_n vss cparasitic c=40f
xwdonen done_n vss cparasitic c=20f
.ends core_load

* vdd ramps in 100 us, vref is there from the start
vsup vsup 0 pwl(0 0 100u {vdd})
rsup vsup vdd 1
cvdd vdd 0 100p
vrefsrc vrefsrc 0 {vref}
rref vrefsrc vref 1k

* done held low, as during the calibration
rdone 0 done_in 2k

* code 64, then 96 at 3 ms, 32 at 4 ms, 127 at 5 ms and 0 at 6 ms, following the
* supply ramp. 64 to 96 is the search's largest step; the others bound it.
* 2 kOhm stands for the kit buffer of each bit, as in the dc bench.
vc0 cin0 0 pwl(0 0 100u {vdd*0} 3m {vdd*0} 3.00001m {vdd*0} 4m {vdd*0} 4.00001m {vdd*0} 5m {vdd*0} 5.00001m {vdd*1} 6m {vdd*1} 6.00001m {vdd*0})
vn0 cinn0 0 pwl(0 0 100u {vdd*1} 3m {vdd*1} 3.00001m {vdd*1} 4m {vdd*1} 4.00001m {vdd*1} 5m {vdd*1} 5.00001m {vdd*0} 6m {vdd*0} 6.00001m {vdd*1})
rc0 cin0 code0 2k
rn0 cinn0 code_n0 2k
vc1 cin1 0 pwl(0 0 100u {vdd*0} 3m {vdd*0} 3.00001m {vdd*0} 4m {vdd*0} 4.00001m {vdd*0} 5m {vdd*0} 5.00001m {vdd*1} 6m {vdd*1} 6.00001m {vdd*0})
vn1 cinn1 0 pwl(0 0 100u {vdd*1} 3m {vdd*1} 3.00001m {vdd*1} 4m {vdd*1} 4.00001m {vdd*1} 5m {vdd*1} 5.00001m {vdd*0} 6m {vdd*0} 6.00001m {vdd*1})
rc1 cin1 code1 2k
rn1 cinn1 code_n1 2k
vc2 cin2 0 pwl(0 0 100u {vdd*0} 3m {vdd*0} 3.00001m {vdd*0} 4m {vdd*0} 4.00001m {vdd*0} 5m {vdd*0} 5.00001m {vdd*1} 6m {vdd*1} 6.00001m {vdd*0})
vn2 cinn2 0 pwl(0 0 100u {vdd*1} 3m {vdd*1} 3.00001m {vdd*1} 4m {vdd*1} 4.00001m {vdd*1} 5m {vdd*1} 5.00001m {vdd*0} 6m {vdd*0} 6.00001m {vdd*1})
rc2 cin2 code2 2k
rn2 cinn2 code_n2 2k
vc3 cin3 0 pwl(0 0 100u {vdd*0} 3m {vdd*0} 3.00001m {vdd*0} 4m {vdd*0} 4.00001m {vdd*0} 5m {vdd*0} 5.00001m {vdd*1} 6m {vdd*1} 6.00001m {vdd*0})
vn3 cinn3 0 pwl(0 0 100u {vdd*1} 3m {vdd*1} 3.00001m {vdd*1} 4m {vdd*1} 4.00001m {vdd*1} 5m {vdd*1} 5.00001m {vdd*0} 6m {vdd*0} 6.00001m {vdd*1})
rc3 cin3 code3 2k
rn3 cinn3 code_n3 2k
vc4 cin4 0 pwl(0 0 100u {vdd*0} 3m {vdd*0} 3.00001m {vdd*0} 4m {vdd*0} 4.00001m {vdd*0} 5m {vdd*0} 5.00001m {vdd*1} 6m {vdd*1} 6.00001m {vdd*0})
vn4 cinn4 0 pwl(0 0 100u {vdd*1} 3m {vdd*1} 3.00001m {vdd*1} 4m {vdd*1} 4.00001m {vdd*1} 5m {vdd*1} 5.00001m {vdd*0} 6m {vdd*0} 6.00001m {vdd*1})
rc4 cin4 code4 2k
rn4 cinn4 code_n4 2k
vc5 cin5 0 pwl(0 0 100u {vdd*0} 3m {vdd*0} 3.00001m {vdd*1} 4m {vdd*1} 4.00001m {vdd*1} 5m {vdd*1} 5.00001m {vdd*1} 6m {vdd*1} 6.00001m {vdd*0})
vn5 cinn5 0 pwl(0 0 100u {vdd*1} 3m {vdd*1} 3.00001m {vdd*0} 4m {vdd*0} 4.00001m {vdd*0} 5m {vdd*0} 5.00001m {vdd*0} 6m {vdd*0} 6.00001m {vdd*1})
rc5 cin5 code5 2k
rn5 cinn5 code_n5 2k
vc6 cin6 0 pwl(0 0 100u {vdd*1} 3m {vdd*1} 3.00001m {vdd*1} 4m {vdd*1} 4.00001m {vdd*0} 5m {vdd*0} 5.00001m {vdd*1} 6m {vdd*1} 6.00001m {vdd*0})
vn6 cinn6 0 pwl(0 0 100u {vdd*0} 3m {vdd*0} 3.00001m {vdd*0} 4m {vdd*0} 4.00001m {vdd*1} 5m {vdd*1} 5.00001m {vdd*0} 6m {vdd*0} 6.00001m {vdd*1})
rc6 cin6 code6 2k
rn6 cinn6 code_n6 2k

* dac, gm_ref, regulator and core
xdac vref code0 code1 code2 code3 code4 code5 code6 code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 vdac 0 dac
xgmref vdac vref vset vdd 0 gm_ref
xreg vset vref vcore vdd 0 regulator
xwvdac vdac 0 cparasitic c=20f
xwvset vset 0 cparasitic c=20f
xwvcore vcore 0 cparasitic c=150f
xload vcore done_in vref vdd 0 core_load

.control
tran 1u 7m 0 1u

* start-up: the last time vcore is 1 mV off its value at 2.99 ms, from the ramp's start
meas tran vcore_code64 find v(vcore) at=2.99m
let start_error = abs(v(vcore) - vcore_code64)
meas tran t_start when start_error=1m fall=last from=0 to=2.99m
let settle_ms = t_start*1e3

* code steps: the last time vcore is 0.1 mV off its value 1 ms later; one code moves
* the rail by 0.6 to 1.9 mV
meas tran vcore_code96 find v(vcore) at=3.999m
meas tran vcore_code32 find v(vcore) at=4.999m
meas tran vcore_code127 find v(vcore) at=5.999m
meas tran vcore_code0 find v(vcore) at=6.999m
let up_error = abs(v(vcore) - vcore_code96)
let down_error = abs(v(vcore) - vcore_code32)
let full_up_error = abs(v(vcore) - vcore_code127)
let full_down_error = abs(v(vcore) - vcore_code0)
meas tran t_up when up_error=0.1m fall=last from=3m to=3.999m
meas tran t_down when down_error=0.1m fall=last from=4m to=4.999m
meas tran t_full_up when full_up_error=0.1m fall=last from=5m to=5.999m
meas tran t_full_down when full_down_error=0.1m fall=last from=6m to=6.999m
let step_up_us = (t_up - 3m)*1e6
let step_down_us = (t_down - 4m)*1e6
let full_up_us = (t_full_up - 5m)*1e6
let full_down_us = (t_full_down - 6m)*1e6

* the same for vset, to 0.04 mV, about 0.1 LSB of its own step
meas tran vset_code96 find v(vset) at=3.999m
meas tran vset_code32 find v(vset) at=4.999m
let vset_up_error = abs(v(vset) - vset_code96)
let vset_down_error = abs(v(vset) - vset_code32)
meas tran t_vset_up when vset_up_error=0.04m fall=last from=3m to=3.999m
meas tran t_vset_down when vset_down_error=0.04m fall=last from=4m to=4.999m
let vset_up_us = (t_vset_up - 3m)*1e6
let vset_down_us = (t_vset_down - 4m)*1e6

print settle_ms step_up_us step_down_us full_up_us full_down_us vset_up_us vset_down_us
.endc
.end
