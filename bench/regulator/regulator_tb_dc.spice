* regulator dc levels at codes 0, 64 and 127 with the core load, fed from the dac and gm_ref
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

* bench supplies
* vdd ramps in 100 us, so that the run needs no operating point
vsup vsup 0 pwl(0 0 100u {vdd})
rsup vsup vdd 1
cvdd vdd 0 100p
vrefsrc vrefsrc 0 {vref}
rref vrefsrc vref 1k

* done low through the codes, rising at 3 ms
vdone done_src 0 pwl(0 0 3m 0 3.00001m {vdd})
rdone done_src done_in 2k

* code 0, then 64 at 1 ms, then 127 at 2 ms, following the supply ramp
* 2 kOhm stands for the kit buffer of each bit. With the kit cells here, ngspice
* stopped on timestep too small at a code step at ff_70C.
vc0 cin0 0 pwl(0 0 100u {vdd*0} 1m {vdd*0} 1.00001m {vdd*0} 2m {vdd*0} 2.00001m {vdd*1})
vn0 cinn0 0 pwl(0 0 100u {vdd*1} 1m {vdd*1} 1.00001m {vdd*1} 2m {vdd*1} 2.00001m {vdd*0})
rc0 cin0 code0 2k
rn0 cinn0 code_n0 2k
vc1 cin1 0 pwl(0 0 100u {vdd*0} 1m {vdd*0} 1.00001m {vdd*0} 2m {vdd*0} 2.00001m {vdd*1})
vn1 cinn1 0 pwl(0 0 100u {vdd*1} 1m {vdd*1} 1.00001m {vdd*1} 2m {vdd*1} 2.00001m {vdd*0})
rc1 cin1 code1 2k
rn1 cinn1 code_n1 2k
vc2 cin2 0 pwl(0 0 100u {vdd*0} 1m {vdd*0} 1.00001m {vdd*0} 2m {vdd*0} 2.00001m {vdd*1})
vn2 cinn2 0 pwl(0 0 100u {vdd*1} 1m {vdd*1} 1.00001m {vdd*1} 2m {vdd*1} 2.00001m {vdd*0})
rc2 cin2 code2 2k
rn2 cinn2 code_n2 2k
vc3 cin3 0 pwl(0 0 100u {vdd*0} 1m {vdd*0} 1.00001m {vdd*0} 2m {vdd*0} 2.00001m {vdd*1})
vn3 cinn3 0 pwl(0 0 100u {vdd*1} 1m {vdd*1} 1.00001m {vdd*1} 2m {vdd*1} 2.00001m {vdd*0})
rc3 cin3 code3 2k
rn3 cinn3 code_n3 2k
vc4 cin4 0 pwl(0 0 100u {vdd*0} 1m {vdd*0} 1.00001m {vdd*0} 2m {vdd*0} 2.00001m {vdd*1})
vn4 cinn4 0 pwl(0 0 100u {vdd*1} 1m {vdd*1} 1.00001m {vdd*1} 2m {vdd*1} 2.00001m {vdd*0})
rc4 cin4 code4 2k
rn4 cinn4 code_n4 2k
vc5 cin5 0 pwl(0 0 100u {vdd*0} 1m {vdd*0} 1.00001m {vdd*0} 2m {vdd*0} 2.00001m {vdd*1})
vn5 cinn5 0 pwl(0 0 100u {vdd*1} 1m {vdd*1} 1.00001m {vdd*1} 2m {vdd*1} 2.00001m {vdd*0})
rc5 cin5 code5 2k
rn5 cinn5 code_n5 2k
vc6 cin6 0 pwl(0 0 100u {vdd*0} 1m {vdd*0} 1.00001m {vdd*1} 2m {vdd*1} 2.00001m {vdd*1})
vn6 cinn6 0 pwl(0 0 100u {vdd*1} 1m {vdd*1} 1.00001m {vdd*0} 2m {vdd*0} 2.00001m {vdd*0})
rc6 cin6 code6 2k
rn6 cinn6 code_n6 2k

* dac, gm_ref, regulator and core, with meters on the regulator's supply and output
xdac vref code0 code1 code2 code3 code4 code5 code6 code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 vdac 0 dac
xgmref vdac vref vset vdd 0 gm_ref
vmreg vdd vddreg 0
xreg vset vref vcore vddreg 0 regulator
vmload vcore vload 0
xwvdac vdac 0 cparasitic c=20f
xwvset vset 0 cparasitic c=20f
xwvcore vcore 0 cparasitic c=150f
xload vload done_in vref vdd 0 core_load

* ends of the range on a second copy, vset 0.18 V until 1.5 ms, then 0.36 V, through
* about gm_ref's output resistance; gm_ref gives 0.22 to 0.34 V over the corners
vedgeset edgeset 0 pwl(0 0.18 1.5m 0.18 1.50001m 0.36)
redgeset edgeset vsetedge 20meg
xregedge vsetedge vref vedge vdd 0 regulator
xwvedge vedge 0 cparasitic c=150f
xedgeload vedge done_in vref vdd 0 core_load

* one bleed unit alone turns the bottom unit's voltage into the bleed current
vunit unit 0 0.1
xunit unit 0 0 rhigh w=0.5u l=77u b=3

* a copy of gm_ref's resistor, for Iref = v(vr) / rv
vrcopy rcopy 0 0.1
xrcopy rcopy 0 gm_ref_rv

.control
* levels and currents at the end of each code, from the transient
tran 1u 4m 0 1u
let rv = -0.1/i(vrcopy)
let iref = v(xgmref.vr)/rv
let sense_error = v(xreg.sense) - v(vset)
let edge_error = v(xregedge.sense) - v(vsetedge)
foreach code 0 64 127
  if $code eq 0
    let at = 999u
  end
  if $code eq 64
    let at = 1999u
  end
  if $code eq 127
    let at = 2999u
  end
  let from = at - 50u
  meas tran vcore_code{$code} find v(vcore) at=$&at
  meas tran vdac_code{$code} find v(vdac) at=$&at
  meas tran iref_code{$code} find iref at=$&at
  meas tran sense_code{$code} find sense_error at=$&at
  meas tran supply{$code} avg i(vmreg) from=$&from to=$&at
  meas tran load{$code} avg i(vmload) from=$&from to=$&at
  meas tran bottom{$code} avg v(xreg.xcore.b7) from=$&from to=$&at
end
meas tran vcore_low find v(vedge) at=1499u
meas tran edge_low find edge_error at=1499u
meas tran vcore_high find v(vedge) at=2999u
meas tran edge_high find edge_error at=2999u
meas tran iunit avg i(vunit) from=2900u to=2999u
meas tran vcore_done find v(vcore) at=3999u
meas tran load_done avg i(vmload) from=3949u to=3999u

let runit = -0.1/iunit
foreach code 0 64 127
  let vdac_code{$code}_mv = vdac_code{$code}*1000
  let iref_code{$code}_na = iref_code{$code}*1e9
  let sense_err_code{$code}_mv = sense_code{$code}*1000
  let bleed_code{$code}_na = bottom{$code}/runit*1e9
  let own_code{$code}_na = (supply{$code} - load{$code})*1e9 - bleed_code{$code}_na
  let load_code{$code}_na = load{$code}*1e9
end
let sense_err_low_mv = edge_low*1000
let sense_err_high_mv = edge_high*1000
let done_shift_mv = (vcore_done - vcore_code127)*1000
let load_done_na = load_done*1e9
print vcore_code0 vcore_code64 vcore_code127
print vdac_code0_mv vdac_code64_mv vdac_code127_mv
print iref_code0_na iref_code64_na iref_code127_na
print sense_err_code0_mv sense_err_code64_mv sense_err_code127_mv
print vcore_low vcore_high sense_err_low_mv sense_err_high_mv
print bleed_code0_na bleed_code64_na bleed_code127_na
print own_code0_na own_code64_na own_code127_na
print load_code0_na load_code64_na load_code127_na load_done_na
print done_shift_mv
.endc
.end
