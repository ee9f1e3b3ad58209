* gm_ref voltage-to-current loop gain and levels at one code
.param code=64
.include netlist/gm_ref.spice

* bench supplies
vsup vsup 0 {vdd}
rsup vsup vdd 1
cvdd vdd 0 100p
vrefsrc vrefsrc 0 {vref}
rref vrefsrc vref 1k

* vdac from the dac's tap through the string's and tree's output resistance
vdacsrc vdacsrc 0 {vref*(55 + code)/508}
rdac vdacsrc vdac 3meg
xwvdac vdac 0 cparasitic c=20f

* loop opened between vr and vfb
* 1 GH holds the dc loop, 1 GF brings in the test signal
xref vdac vfb vr vref vset vdd 0 gm_ref_core
lbreak vr vfb 1e9
cbreak vfb inj 1e9
vinj inj 0 dc 0 ac 1

* vset loaded as at the top level, by the regulator's input gate and its wire
xmload vload vset vload vdd sg13_lv_pmos w=4u l=10u as=1.92p ad=1.92p ps=8.96u pd=8.96u
iload vdd vload 2n
xwvset vset 0 cparasitic c=20f

* a copy of the resistor, for Iref = v(vr) / rv
vrcopy rcopy 0 0.1
xrcopy rcopy 0 gm_ref_rv

.control
op
let iref_na = v(vr)/(0.1/(-i(vrcopy)))*1e9
let vdac_mv = v(vdac)*1000
let vr_error_mv = (v(vr) - v(vdac))*1000
let oa_v = v(xref.oa)
let tail_v = v(xref.tail)
let vset_v = v(vset)
let vtop_v = v(xref.vtop)
* the load mirror needs about 0.1 V at oa, the input pair about 0.1 V from oa to the
* tail, and the copy about 0.15 V from vtop to vdd
let window_mv = 1000*min(v(xref.oa), v(xref.tail) - v(xref.oa))
let copy_room_mv = 1000*(v(vdd) - v(xref.vtop))
print iref_na vdac_mv vr_error_mv oa_v tail_v vset_v vtop_v window_mv copy_room_mv

* loop gain, T = -v(vr)/v(vfb)
ac dec 20 1 10meg
let loop = -v(vr)/v(vfb)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dc_gain_db find loop_db at=1
meas ac phase_dc find loop_deg at=1
meas ac ugf_hz when loop_db=0 cross=1
meas ac phase_ugf find loop_deg at=ugf_hz
if abs(phase_dc) gt 30
  echo "Error: the loop is not negative feedback at dc"
else
  let pm_deg = 180 + phase_ugf - 360*(phase_ugf gt 0)
  print pm_deg
end
.endc
.end
