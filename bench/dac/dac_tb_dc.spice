* dac transfer at every code
* bench supplies
vsup vsup 0 {vdd}
rsup vsup vdd 1
cvdd vdd 0 100p
vrefsrc vrefsrc 0 {vref}
rref vrefsrc vref 1k

* code bits, 0 or vdd, from the swept count
vcount count 0 0
rcount count 0 1meg
bc0 code0 0 v={vdd}*(floor((v(count)+0.25)/1)-2*floor((v(count)+0.25)/2))
bn0 code_n0 0 v={vdd}*(1-(floor((v(count)+0.25)/1)-2*floor((v(count)+0.25)/2)))
bc1 code1 0 v={vdd}*(floor((v(count)+0.25)/2)-2*floor((v(count)+0.25)/4))
bn1 code_n1 0 v={vdd}*(1-(floor((v(count)+0.25)/2)-2*floor((v(count)+0.25)/4)))
bc2 code2 0 v={vdd}*(floor((v(count)+0.25)/4)-2*floor((v(count)+0.25)/8))
bn2 code_n2 0 v={vdd}*(1-(floor((v(count)+0.25)/4)-2*floor((v(count)+0.25)/8)))
bc3 code3 0 v={vdd}*(floor((v(count)+0.25)/8)-2*floor((v(count)+0.25)/16))
bn3 code_n3 0 v={vdd}*(1-(floor((v(count)+0.25)/8)-2*floor((v(count)+0.25)/16)))
bc4 code4 0 v={vdd}*(floor((v(count)+0.25)/16)-2*floor((v(count)+0.25)/32))
bn4 code_n4 0 v={vdd}*(1-(floor((v(count)+0.25)/16)-2*floor((v(count)+0.25)/32)))
bc5 code5 0 v={vdd}*(floor((v(count)+0.25)/32)-2*floor((v(count)+0.25)/64))
bn5 code_n5 0 v={vdd}*(1-(floor((v(count)+0.25)/32)-2*floor((v(count)+0.25)/64)))
bc6 code6 0 v={vdd}*(floor((v(count)+0.25)/64)-2*floor((v(count)+0.25)/128))
bn6 code_n6 0 v={vdd}*(1-(floor((v(count)+0.25)/64)-2*floor((v(count)+0.25)/128)))

* dac loaded by gm_ref's input
xdac vref code0 code1 code2 code3 code4 code5 code6 code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 vdac 0 dac
xgmref vdac vref vset vdd 0 gm_ref
xwvdac vdac 0 cparasitic c=20f

.control
* one dc point per code, each starting from the one before
dc vcount 0 127 1

* ideal vdac = vref (55 + code) / 508
let code = v(count)
let lsb = v(vref)/508
let ideal = v(vref)*(55 + code)/508
let inl = (v(vdac) - ideal)/lsb
let rise = v(vdac)[1,127] - v(vdac)[0,126]
let dnl = rise/lsb[0,126] - 1
let inl_lsb = vecmax(abs(inl))
let dnl_lsb = vecmax(abs(dnl))
let vdac_code0 = v(vdac)[0]
let vdac_code127 = v(vdac)[127]
let vref_current_na = -i(vrefsrc)[0]*1e9
print inl_lsb dnl_lsb vdac_code0 vdac_code127 vref_current_na
.endc
.end
