* vcm after done: vcm_ref loaded by the switched-off vcm_cal and the replica held in
* settle, against a second, unloaded vcm_ref on the same rail

.param rail=0.57

* the rail through a series resistance
vdd vdd 0 {vdd}
vcore vcore_src 0 {rail}
rcore vcore_src vcore 100
vref vref_src 0 {vref}
rref vref_src vref 1k

* place the blocks; vcm0 is the reference, with nothing on it
xdiv vref done rst_hi step_a step_b step_c 0 refdiv
xvcm vcm vcore 0 vcm_ref
xvcm0 vcm0 vcore 0 vcm_ref
xcal vcm vcm_rep done done_n vcore 0 vcm_cal
xrep rst_hi step_a step_b step_c vcm_rep settle settle_n straight straight_n cross cross_n
+ cap_p cap_n vcore 0 replica

* calibration done: the replica held in settle, through kit buffers
vhi hi 0 {vdd}
rhi hi hi_a 1k
rlo 0 lo_a 1k
xbsettle settle hi_a vdd 0 sg13g2_buf_1
xbsettlen settle_n lo_a vdd 0 sg13g2_buf_1
xbstraight straight lo_a vdd 0 sg13g2_buf_1
xbstraightn straight_n hi_a vdd 0 sg13g2_buf_1
xbcross cross lo_a vdd 0 sg13g2_buf_1
xbcrossn cross_n hi_a vdd 0 sg13g2_buf_1
xbdone done hi_a vdd 0 sg13g2_buf_1
xbdonen done_n lo_a vdd 0 sg13g2_buf_1

.control
* the calibrated rails of ff_70C, tt_27C and ss_0C
foreach rv 0.44 0.57 0.68
  alterparam rail = $rv
  reset
  * 20 ms lets the 40 pF of coupling capacitors and vcm_cal's gates charge through vcm_ref
  tran 10u 20m 0 100u
  meas tran v_loaded find v(vcm) at=19.9m > /dev/null
  meas tran v_free find v(vcm0) at=19.9m > /dev/null
  meas tran v_early find v(vcm) at=15m > /dev/null
  let rail_v = $rv
  let shift_mv = 1000*(v_loaded - v_free)
  * still moving if this differs from shift_mv
  let shift_15ms_mv = 1000*(v_early - v_free)
  print rail_v shift_mv shift_15ms_mv
end
.endc
.end
