replica ramp: two trials at one rail, then the small-signal integrator

.param rail=0.55
.param tcyc={1/32768}
.param edge=5n

* read the capacitor corner, since the ladder's Gm target follows it
.csparam kcap = {cap_carea/1.5e-15}

* supply the rails through a series resistance
vdd vdd 0 {vdd}
vcore vcore_src 0 {rail}
rcore vcore_src vcore 100
vref vref_src 0 {vref}
rref vref_src vref 1k

* read the replica's rail current alone
virep vcore vcore_rep 0
vivcm vcore vcore_vcm 0

* place the blocks
xdiv vref done rst_hi step_a step_b step_c 0 refdiv
xvcm vcm vcore_vcm 0 vcm_ref
xcal vcm vcm_rep done done_n vcore_vcm 0 vcm_cal
xrep rst_hi step_a_ac step_b step_c_ac vcm_rep settle settle_n straight straight_n cross cross_n
+ cap_p cap_n vcore_rep 0 replica
xcmp cap_p cap_n clk out vdd 0 comparator
xload out_load out vdd 0 sg13g2_buf_1

* guess the operating points
* the comparator's latch starts away from its metastable point; with mismatch the
* small-signal run does not always find the integrator's switching point alone
.nodeset v(xcmp.q)=0 v(xcmp.qb)={vdd}
.nodeset v(xrep.out_p)={0.5*rail} v(xrep.out_n)={0.5*rail} v(cap_p)={0.5*rail} v(cap_n)={0.5*rail}
.nodeset v(xrep.in_p)={0.46*rail} v(xrep.in_n)={0.46*rail} v(vcm)={0.46*rail} v(vcm_rep)={0.46*rail}

* drive the step taps in the small-signal run, 0 V in the transient
vaca step_a_ac step_a dc 0 ac 0.5
vacc step_c_ac step_c dc 0 ac -0.5

* inject a differential test current for the capacitance, 0 in the transient
iinj cap_n cap_p dc 0 ac 0

* bias the small-signal run through tees, open in the transient
* they hold the gates at vcm and the differential output at zero, where the
* chopped trial ends; without them the floating gates and the integrator's own
* offset set the operating point
rtee_p vcm_rep tee_p 1e15
ltee_p tee_p xrep.in_p 1e8
rtee_n vcm_rep tee_n 1e15
ltee_n tee_n xrep.in_n 1e8
rtee_o cap_p tee_o 1e15
ltee_o tee_o cap_n 1e8

* time the control lines, a trial of 75 cycles
* the dc values are the straight state, for the small-signal run
vsettle settle_s 0 dc 0 pulse({vdd} 0 {10*tcyc} {edge} {edge} {65*tcyc-edge} {75*tcyc})
vsettlen settle_n_s 0 dc {vdd} pulse(0 {vdd} {10*tcyc} {edge} {edge} {65*tcyc-edge} {75*tcyc})
vstraight straight_s 0 dc {vdd} pulse(0 {vdd} {10*tcyc} {edge} {edge} {32*tcyc-edge} {75*tcyc})
vstraightn straight_n_s 0 dc 0 pulse({vdd} 0 {10*tcyc} {edge} {edge} {32*tcyc-edge} {75*tcyc})
vcross cross_s 0 dc 0 pulse(0 {vdd} {42*tcyc} {edge} {edge} {32*tcyc-edge} {75*tcyc})
vcrossn cross_n_s 0 dc {vdd} pulse({vdd} 0 {42*tcyc} {edge} {edge} {32*tcyc-edge} {75*tcyc})
vclk clk_s 0 dc 0 pulse(0 {vdd} {74*tcyc} {edge} {edge} {tcyc-edge} {75*tcyc})

* buffer the lines as the logic's output cells do
* calibration running, so the replica's common-mode source is on
vdone done_s 0 0
vdonen done_n_s 0 {vdd}
rdone done_s done_a 1k
rdonen done_n_s done_n_a 1k
xbdone done done_a vdd 0 sg13g2_buf_1
xbdonen done_n done_n_a vdd 0 sg13g2_buf_1
rsettle settle_s settle_a 1k
rsettlen settle_n_s settle_n_a 1k
rstraight straight_s straight_a 1k
rstraightn straight_n_s straight_n_a 1k
rcross cross_s cross_a 1k
rcrossn cross_n_s cross_n_a 1k
rclk clk_s clk_a 1k
xbsettle settle settle_a vdd 0 sg13g2_buf_1
xbsettlen settle_n settle_n_a vdd 0 sg13g2_buf_1
xbstraight straight straight_a vdd 0 sg13g2_buf_1
xbstraightn straight_n straight_n_a vdd 0 sg13g2_buf_1
xbcross cross cross_a vdd 0 sg13g2_buf_1
xbcrossn cross_n cross_n_a vdd 0 sg13g2_buf_1
xbclk clk clk_a vdd 0 sg13g2_buf_1

* load the routes
xwsettle settle 0 cparasitic c=10f
xwsettlen settle_n 0 cparasitic c=10f
xwstraight straight 0 cparasitic c=10f
xwstraightn straight_n 0 cparasitic c=10f
xwcross cross 0 cparasitic c=10f
xwcrossn cross_n 0 cparasitic c=10f
xwclk clk 0 cparasitic c=10f

.control
let tc = 1/32768
let tint = 64*tc

* set the sample times
let tstop = 150*tc
let t_settle = 5*tc
let t_reset = 10*tc - 20n
let t_start = 11*tc
let t_swap = 42*tc - 20n
let t_crossed = 43*tc
let t_tap = 20*tc
let t_end = 74*tc - 20n
let t_hold = 74*tc + 2u
let t_out = 75*tc - 20n
let t_reset2 = 85*tc - 20n
let t_end2 = 149*tc - 20n
let t_out2 = 150*tc - 20n

* run two trials
echo "replica_tb_ramp: transient, two trials"
tran 0.2u $&tstop 0 1u
let vd = v(cap_p) - v(cap_n)
let vg = v(xrep.in_p) - v(xrep.in_n)
let vgcm = (v(xrep.in_p) + v(xrep.in_n))/2
let vtap = v(step_a) - v(step_c)
let irep = i(virep)
let iref = -i(vref)
meas tran m_reset find vd at=$&t_reset > /dev/null
meas tran m_end find vd at=$&t_end > /dev/null
meas tran m_hold find vd at=$&t_hold > /dev/null
meas tran m_out find v(out) at=$&t_out > /dev/null
meas tran m_vdd find v(vdd) at=$&t_out > /dev/null
meas tran m_reset2 find vd at=$&t_reset2 > /dev/null
meas tran m_end2 find vd at=$&t_end2 > /dev/null
meas tran m_out2 find v(out) at=$&t_out2 > /dev/null
meas tran m_isettle avg irep from=$&t_settle to=$&t_reset > /dev/null
meas tran m_step1 avg vg from=$&t_start to=$&t_swap > /dev/null
meas tran m_step2 avg vg from=$&t_crossed to=$&t_end > /dev/null
meas tran m_gcm0 find vgcm at=$&t_start > /dev/null
meas tran m_gcm1 find vgcm at=$&t_end > /dev/null
meas tran m_tap find vtap at=$&t_tap > /dev/null
meas tran m_iref avg iref from=$&t_out to=$&t_out2 > /dev/null

* measure Gm/C in the straight state, through the tees
echo "replica_tb_ramp: small-signal integrator"
alter rtee_p = 1
alter rtee_n = 1
alter rtee_o = 1
ac lin 1 1k 1k
let hg = (v(cap_p) - v(cap_n))/(v(xrep.in_p) - v(xrep.in_n))
let gm_c = 2*pi*1k/imag(1/hg)
let att = abs(v(xrep.in_p) - v(xrep.in_n))

* measure the capacitance and conductance per side
alter vaca ac = 0
alter vacc ac = 0
alter iinj ac = 1
ac lin 1 1k 1k
let ycap = 2/(v(cap_p) - v(cap_n))
let cs = imag(ycap)/(2*pi*1k)
let gs = real(ycap)

* compute the trial's figures
let reset_mv = 1000*tran1.m_reset
let end_mv = 1000*tran1.m_end
let ramp_mv = end_mv - reset_mv
let step_mv = 1000*(tran1.m_step1 - tran1.m_step2)/2
let ideal_mv = ac1.gm_c*step_mv*tint
let ramp_error_pct = 100*(ramp_mv - ideal_mv)/ideal_mv
let settle_current_na = 1e9*tran1.m_isettle
let cmp_out = tran1.m_out gt 0.5*tran1.m_vdd
let reset2_mv = 1000*tran1.m_reset2
let end2_mv = 1000*tran1.m_end2
let cmp_out2 = tran1.m_out2 gt 0.5*tran1.m_vdd
let hold_step_mv = 1000*(tran1.m_hold - tran1.m_end)
let gate_drift_mv = 1000*(tran1.m_gcm1 - tran1.m_gcm0)
let tap_mv = 1000*tran1.m_tap
let refdiv_current_na = 1e9*tran1.m_iref
let atten = ac1.att
let cside_pf = 1e12*cs
let gm_ns = 1e9*ac1.gm_c*cs
let gout_ns = 1e9*gs

* compare the Gm at which this trial would balance with the ladder's target
* the end voltage is taken back to a Gm error along the small-signal slope, so the
* figure is exact only near the balance rail
let gm_bal = gm_ns - 1e9*(end_mv/1000)*cs/((step_mv/1000)*tint)
let gm_target_ns = 1e9*4*2*pi*250*38.2e-12*kcap
let cal_error_pct = 100*(gm_bal/gm_target_ns - 1)

print reset_mv settle_current_na ramp_mv ideal_mv ramp_error_pct end_mv cmp_out
print reset2_mv end2_mv cmp_out2 hold_step_mv step_mv tap_mv refdiv_current_na atten gate_drift_mv
print gm_ns cside_pf gout_ns gm_target_ns cal_error_pct
.endc
.end
