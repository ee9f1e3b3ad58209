vref_ok: power-up orders, a slow vref triangle and a vref drop

* xdut, vref late: vdd ramps 0 to full in 100 us with vref at 0; vref arrives
* 0 to {vref} in 100 us from 5.1 ms and is held to 6.2 ms (static current at the top
* from 6.0 ms); then it falls to 0 in 10 ms, is held at 0 for 1 ms (static current at
* 0), and rises back in 10 ms. The two 10 ms slopes give the thresholds, and the rise
* is also the slow-vref case.
vsup vsup 0 pwl(0 0 100u {vdd})
vidd vsup vdd 0
vvref vref 0 pwl(0 0 5.1m 0 5.2m {vref} 6.2m {vref} 16.2m 0 17.2m 0 27.2m {vref})
xdut vref ok vdd 0 vref_ok

* x2, normal power-up: vdd and vref ramp together in 100 us; vref then drops to 0 in
* 100 us from 2 ms while vdd stays up
vsup2 vdd2 0 pwl(0 0 100u {vdd})
vref2 vref2 0 pwl(0 0 100u {vref} 2m {vref} 2.1m 0)
x2 vref2 ok2 vdd2 0 vref_ok

* each output loaded as at the top level: one input of a kit and2_1, on its own supply,
* and 10 fF of wire
xl1 l1 ok vsup vsup 0 sg13g2_and2_1
xl2 l2 ok2 vdd2 vdd2 0 sg13g2_and2_1
xw1 ok 0 cparasitic c=10f
xw2 ok2 0 cparasitic c=10f

.control
* 1 us steps at most: at larger steps the trip, where x swings against the 0.3 pF
* of the mirror's gate, can stop the solver
tran 1u 27.5m 0 1u

let half = v(vsup)[length(v(vsup))-1]/2

* thresholds on the 10 ms slopes, as vref crosses while ok passes vdd/2
meas tran trip_fall find v(vref) when v(ok)=half fall=1 from=6.2m to=17.2m
meas tran trip_rise find v(vref) when v(ok)=half rise=1 from=17.2m to=27.5m
let trip_fall_v = trip_fall
let trip_rise_v = trip_rise
let hyst_mv = (trip_rise - trip_fall)*1e3

* static currents, averaged over 0.2 ms: from vdd, and delivered by the vref source
* (negative when the cell returns current into vref, as it does at vref = 0)
let idd = i(vidd)
let iref = -i(vvref)
meas tran idd_on avg idd from=6.0m to=6.2m
meas tran iref_on avg iref from=6.0m to=6.2m
meas tran idd_off avg idd from=17.0m to=17.2m
meas tran iref_off avg iref from=17.0m to=17.2m
let idd_on_na = idd_on*1e9
let iref_on_na = iref_on*1e9
let idd_off_na = idd_off*1e9
let iref_off_na = iref_off*1e9
let i_on_na = (idd_on + abs(iref_on))*1e9
let i_off_na = (idd_off + abs(iref_off))*1e9

* late vref: the highest ok before vref arrives, and the delay from its arrival
meas tran late_glitch max v(ok) from=0 to=5.1m
meas tran t_late when v(ok)=half rise=1 from=5.1m to=6.2m
let late_glitch_v = late_glitch
let late_rise_us = (t_late - 5.1m)*1e6

* number of times ok crosses vdd/2 rising, over the whole run: one at the late arrival
* and one on the slow rise; any more is chatter
let above = v(ok) gt half
let n = length(above)
let steps = above[1,n-1] - above[0,n-2]
let ok_rises = mean(steps gt 0.5)*(n-1)
let ok_falls = mean(steps lt -0.5)*(n-1)

* normal power-up: ok rises, and its level at 140 us
meas tran t_norm when v(ok2)=half rise=1 from=0 to=1m
meas tran ok_140 find v(ok2) at=140u
let ok_rise_us = t_norm*1e6
let ok_at_140us_v = ok_140

* vref drops to 0 at 2 ms: delay until ok falls
meas tran t_drop when v(ok2)=half fall=1 from=2m to=27.5m
let drop_fall_us = (t_drop - 2m)*1e6

print trip_rise_v trip_fall_v hyst_mv
print i_on_na idd_on_na iref_on_na i_off_na idd_off_na iref_off_na
print ok_rise_us ok_at_140us_v late_glitch_v late_rise_us drop_fall_us ok_rises ok_falls
.endc
.end
