* vcm_cal settling after a rail step, with the replica held in settle

.param edge=5n

* rail steps of +76 and -151 mV, above any step of the search (32 codes move the rail
* by 20 to 35 mV)
vdd vdd 0 {vdd}
vcore vcore_src 0 pwl(0 0.5512 1m 0.5512 1.02m 0.6268 2m 0.6268 2.02m 0.4756)
rcore vcore_src vcore 100
vref vref_src 0 {vref}
rref vref_src vref 1k

* place the blocks
xdiv vref done rst_hi step_a step_b step_c 0 refdiv
xvcm vcm vcore 0 vcm_ref
xcal vcm vcm_rep done done_n vcore 0 vcm_cal
xrep rst_hi step_a step_b step_c vcm_rep settle settle_n straight straight_n cross cross_n
+ cap_p cap_n vcore 0 replica

* hold the replica in settle and calibration running, through kit buffers
vhi hi 0 {vdd}
rhi hi hi_a 1k
rlo 0 lo_a 1k
xbsettle settle hi_a vdd 0 sg13g2_buf_1
xbsettlen settle_n lo_a vdd 0 sg13g2_buf_1
xbstraight straight lo_a vdd 0 sg13g2_buf_1
xbstraightn straight_n hi_a vdd 0 sg13g2_buf_1
xbcross cross lo_a vdd 0 sg13g2_buf_1
xbcrossn cross_n hi_a vdd 0 sg13g2_buf_1
xbdone done lo_a vdd 0 sg13g2_buf_1
xbdonen done_n hi_a vdd 0 sg13g2_buf_1

.control
save v(vcm) v(vcm_rep) v(vcore) v(xrep.in_p) v(xrep.in_n)
tran 1u 3m 0 2u
let gcm = (v(xrep.in_p) + v(xrep.in_n))/2
let diff = gcm - v(vcm)
* settle phase of 10 cycles, 305 us after each step starts
meas tran d_up find diff at=1.305m
meas tran d_down find diff at=2.305m
meas tran d_end1 find diff at=1.99m
meas tran d_end2 find diff at=2.99m
meas tran vcm_end2 find v(vcm) at=2.99m
meas tran vcm_at2 find v(vcm) at=2.305m
let up_mv = 1000*d_up
let down_mv = 1000*d_down
let static1_mv = 1000*d_end1
let static2_mv = 1000*d_end2
* against the vcm that the code settles to
meas tran g_at2 find gcm at=2.305m
let down_vs_settled_mv = 1000*(g_at2 - vcm_end2)
print up_mv down_mv static1_mv static2_mv down_vs_settled_mv
.endc
.end
