* regulator loop gain at one code with the core load
.param code=64
.include netlist/ladder.spice

* Read regulator_core from its file: signoff supplies a cell's netlist only for an
* instance of the cell itself, and this bench holds none of regulator.
.include netlist/regulator.spice

* bench supplies
* The dc values serve the operating point and the ac, the ramps the settling transient.
vsup vsup 0 dc {vdd} pwl(0 0 100u {vdd})
rsup vsup vdd 1
cvdd vdd 0 100p
vrefsrc vrefsrc 0 dc {vref} pwl(0 0 100u {vref})
rref vrefsrc vref 1k

* vset from gm_ref, fed with the dac's level at the code through its output resistance
* The dac drives only gm_ref's input gate and is no part of the loop, so a source
* stands for it, through 3 MOhm.
vdacsrc vdacsrc 0 dc {vref*(55 + code)/508} pwl(0 0 100u {vref*(55 + code)/508})
rdac vdacsrc vdac 3meg
xgmref vdac vref vset vdd 0 gm_ref

* replica lines held at their settle levels
* done rises at 5 ms in the settling transient, and done_level sets it for the
* operating point and the ac: vcm_cal is powered while the calibration runs and off
* after done.
.param done_level=0
vhi hisrc 0 dc {vdd} pwl(0 0 100u {vdd})
vdone donesrc 0 dc {vdd*done_level} pwl(0 0 5m 0 5.001m {vdd})
xbsettle settle hisrc vdd 0 sg13g2_buf_1
xbsettlen settle_n 0 vdd 0 sg13g2_buf_1
xbstraight straight 0 vdd 0 sg13g2_buf_1
xbstraightn straight_n hisrc vdd 0 sg13g2_buf_1
xbcross cross 0 vdd 0 sg13g2_buf_1
xbcrossn cross_n hisrc vdd 0 sg13g2_buf_1
xbdone done donesrc vdd 0 sg13g2_buf_1
xdonen done_n done vdd 0 sg13g2_inv_1

* regulator, loop opened between sense and vfb
* The break is a short during the settling transient and becomes 1 GH and 1 GF for
* the ac: the inductor holds the dc loop, the capacitor brings in the test signal.
xreg vset vfb sense vref vcore vdd 0 regulator_core
lbreak sense vfb 1n
cbreak vfb inj 1f
vinj inj 0 dc 0 ac 1

* core load as at the top level
xladder in_p in_n out_p out_n vcore 0 ladder
xvcm vcm vcore 0 vcm_ref
xrefdiv vref done rst_hi step_a step_b step_c 0 refdiv
xreplica rst_hi step_a step_b step_c vcm_rep settle settle_n straight straight_n cross cross_n
+ cap_p cap_n vcore 0 replica
xvcmcal vcm vcm_rep done done_n vcore 0 vcm_cal

* ladder input around vcm through 100 kOhm a side, output load 2 pF a side
ecm cm_src 0 vcm 0 1
rsp cm_src in_p 100k
rsn cm_src in_n 100k
clp out_p 0 2p
cln out_n 0 2p

* wire loads of the top level
xwvcore vcore 0 cparasitic c=150f
xwvcm vcm 0 cparasitic c=150f
xwvset vset 0 cparasitic c=20f
xwcapp cap_p 0 cparasitic c=20f
xwcapn cap_n 0 cparasitic c=20f
xwsettle settle 0 cparasitic c=40f
xwsettlen settle_n 0 cparasitic c=40f
xwstraight straight 0 cparasitic c=40f
xwstraightn straight_n 0 cparasitic c=40f
xwcross cross 0 cparasitic c=40f
xwcrossn cross_n 0 cparasitic c=40f
xwdonen done_n 0 cparasitic c=20f

* Start the operating point from the settled transient. The control section fills in
* start1 to start80 in the order of its node list. The ladder's, the replica's and
* vcm_cal's common-mode nodes carry a few pA, and without these starts the operating
* point failed at tt_27C and ss_0C after done, where vcm_cal's stack floats, and ngspice
* fell back to a transient operating point. 1e14 Ohm from every node to ground gives
* the floating nodes a dc path. From the starts the solution takes up to about 150
* Newton iterations, hence itl1.
.param start1=0 start2=0 start3=0 start4=0 start5=0 start6=0 start7=0 start8=0
+ start9=0 start10=0 start11=0 start12=0 start13=0 start14=0 start15=0 start16=0
+ start17=0 start18=0 start19=0 start20=0 start21=0 start22=0 start23=0 start24=0
+ start25=0 start26=0 start27=0 start28=0 start29=0 start30=0 start31=0 start32=0
+ start33=0 start34=0 start35=0 start36=0 start37=0 start38=0 start39=0 start40=0
+ start41=0 start42=0 start43=0 start44=0 start45=0 start46=0 start47=0 start48=0
+ start49=0 start50=0 start51=0 start52=0 start53=0 start54=0 start55=0 start56=0
+ start57=0 start58=0 start59=0 start60=0 start61=0 start62=0 start63=0 start64=0
+ start65=0 start66=0 start67=0 start68=0 start69=0 start70=0 start71=0 start72=0
+ start73=0 start74=0 start75=0 start76=0 start77=0 start78=0 start79=0 start80=0
.nodeset v(vcore)={start1} v(vset)={start2} v(sense)={start3} v(vfb)={start4}
.nodeset v(vcm)={start5} v(vcm_rep)={start6} v(in_p)={start7} v(in_n)={start8}
.nodeset v(out_p)={start9} v(out_n)={start10} v(cap_p)={start11} v(cap_n)={start12}
.nodeset v(xreg.tail)={start13} v(xreg.dd)={start14} v(xreg.oa)={start15} v(xreg.pg)={start16}
.nodeset v(xreg.pb)={start17} v(xreg.xb)={start18} v(xreg.caz)={start19} v(xreg.b1)={start20}
.nodeset v(xreg.b2)={start21} v(xreg.b3)={start22} v(xreg.b5)={start23} v(xreg.b6)={start24}
.nodeset v(xreg.b7)={start25}
.nodeset v(xladder.v1p)={start26} v(xladder.v1n)={start27} v(xladder.v2p)={start28} v(xladder.v2n)={start29}
.nodeset v(xladder.v3p)={start30} v(xladder.v3n)={start31} v(xladder.v4p)={start32} v(xladder.v4n)={start33}
.nodeset v(xreplica.in_p)={start34} v(xreplica.in_n)={start35} v(xreplica.out_p)={start36} v(xreplica.out_n)={start37}
.nodeset v(xreplica.far_p)={start38} v(xreplica.far_n)={start39} v(xreplica.sa1)={start40} v(xreplica.sb1)={start41}
.nodeset v(xreplica.rmid)={start42} v(xreplica.zmid)={start43}
.nodeset v(xreplica.tc1)={start44} v(xreplica.tc2)={start45} v(xreplica.tc3)={start46} v(xreplica.tc4)={start47}
.nodeset v(xreplica.tc5)={start48} v(xreplica.tc6)={start49} v(xreplica.tc7)={start50}
.nodeset v(xreplica.td1)={start51} v(xreplica.td2)={start52} v(xreplica.td3)={start53} v(xreplica.td4)={start54}
.nodeset v(xreplica.td5)={start55} v(xreplica.td6)={start56} v(xreplica.td7)={start57}
.nodeset v(xreplica.te1)={start58} v(xreplica.te2)={start59} v(xreplica.te3)={start60} v(xreplica.te4)={start61}
.nodeset v(xreplica.te5)={start62} v(xreplica.te6)={start63} v(xreplica.te7)={start64}
.nodeset v(xreplica.tf1)={start65} v(xreplica.tf2)={start66} v(xreplica.tf3)={start67} v(xreplica.tf4)={start68}
.nodeset v(xreplica.tf5)={start69} v(xreplica.tf6)={start70} v(xreplica.tf7)={start71}
.nodeset v(xvcmcal.head)={start72} v(xvcmcal.foot)={start73} v(xvcmcal.sn)={start74} v(xvcm.sn)={start75}
.nodeset v(rst_hi)={start76} v(step_a)={start77} v(step_b)={start78} v(step_c)={start79} v(xrefdiv.top)={start80}
.option rshunt=1e14 itl1=1000

.control
set nodes = ( vcore vset sense vfb vcm vcm_rep in_p in_n out_p out_n cap_p cap_n )
set nodes = ( $nodes xreg.tail xreg.dd xreg.oa xreg.pg xreg.pb xreg.xb xreg.caz xreg.b1 xreg.b2 xreg.b3 xreg.b5 xreg.b6 xreg.b7 )
set nodes = ( $nodes xladder.v1p xladder.v1n xladder.v2p xladder.v2n xladder.v3p xladder.v3n xladder.v4p xladder.v4n )
set nodes = ( $nodes xreplica.in_p xreplica.in_n xreplica.out_p xreplica.out_n xreplica.far_p xreplica.far_n xreplica.sa1 xreplica.sb1 xreplica.rmid xreplica.zmid )
set nodes = ( $nodes xreplica.tc1 xreplica.tc2 xreplica.tc3 xreplica.tc4 xreplica.tc5 xreplica.tc6 xreplica.tc7 )
set nodes = ( $nodes xreplica.td1 xreplica.td2 xreplica.td3 xreplica.td4 xreplica.td5 xreplica.td6 xreplica.td7 )
set nodes = ( $nodes xreplica.te1 xreplica.te2 xreplica.te3 xreplica.te4 xreplica.te5 xreplica.te6 xreplica.te7 )
set nodes = ( $nodes xreplica.tf1 xreplica.tf2 xreplica.tf3 xreplica.tf4 xreplica.tf5 xreplica.tf6 xreplica.tf7 )
set nodes = ( $nodes xvcmcal.head xvcmcal.foot xvcmcal.sn xvcm.sn rst_hi step_a step_b step_c xrefdiv.top )
save $nodes vref vdacsrc vdac

* two states: vcm_cal powered while the calibration runs, then off after done
foreach state 0 1
  echo "regulator_tb_loop: done_level = $state"
  let state_index = $state
  let count = 0
  while count lt 80
    let count = count + 1
    alterparam start$&count = 0
  end
  alterparam done_level = $state
  reset

  * settle with the loop closed, before done or 9 ms after it
  echo "regulator_tb_loop: settling transient"
  if state_index eq 0
    tran 2u 5m 0 20u
  else
    tran 2u 14m 0 20u
  end

  * take the start values from the last point
  let last = length(time) - 1
  let count = 0
  foreach node $nodes
    let count = count + 1
    let level = v($node)[last]
    alterparam start$&count = $&level
  end
  if count ne 80
    echo "Error: the node list has $&count entries for 80 nodesets"
  end
  let settled = v(vcore)[last]
  set vcore_settled = "$&settled"

  * open the loop and find the operating point
  reset
  alter lbreak 1e9
  alter cbreak 1e9
  echo "regulator_tb_loop: operating point"
  op
  let vcore_mv = v(vcore)*1000
  let break_shift_mv = (v(vcore) - $vcore_settled)*1000
  print vcore_mv break_shift_mv

  * A failed operating point goes on as a transient one, which leaves the rail and the
  * ladder near 0 V. Stop before the ac if vdac, the sense inverter or the ladder's common mode is
  * far off its level. The bounds leave room for mismatch.
  let vdac_off = abs(v(vdac) - v(vdacsrc))
  let sense_off = abs(v(sense) - v(vset))
  let ladder_ratio = (v(out_p) + v(out_n))/(2*v(vcore))
  let good = 1
  if vdac_off gt 2m
    echo "Error: vdac is off its source, so the operating point is wrong"
    let good = 0
  end
  if sense_off gt 10m
    echo "Error: the sense inverter is off vset, so the operating point is wrong"
    let good = 0
  end
  if abs(ladder_ratio - 0.45) gt 0.15
    echo "Error: the ladder's common mode is off, so the operating point is wrong"
    let good = 0
  end

  * loop gain, T = -v(sense)/v(vfb)
  if good eq 1
    echo "regulator_tb_loop: loop gain"
    ac dec 20 0.1 10meg
    let loop = -v(sense)/v(vfb)
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    meas ac dc_gain_db find loop_db at=0.1
    meas ac phase_dc find loop_deg at=0.1
    meas ac ugf_hz when loop_db=0 cross=1
    meas ac phase_ugf find loop_deg at=ugf_hz
    meas ac f180 when loop_deg=-180 cross=1
    meas ac gain180 find loop_db at=f180

    * A phase above 0 deg at the crossover is counted from -360 deg, so that a loop
    * whose phase has turned past -180 deg cannot pass as a wide margin.
    if abs(phase_dc) gt 30
      echo "Error: the loop is not negative feedback at dc"
    else
      let pm_deg = 180 + phase_ugf - 360*(phase_ugf gt 0)
      let gm_db = -gain180
      print pm_deg gm_db
    end
  end
end
.endc
.end
