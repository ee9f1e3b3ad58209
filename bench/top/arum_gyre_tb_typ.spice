* arum_gyre typical transient: supply ramp, calibration, 25 Hz tone

.include netlist/ladder.spice
.include netlist/arum_gyre.spice
.model cal_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sar.vvp"]

xdut vdd 0 vref clk rst_n in_p in_n out_p out_n vcm done
+ code0 code1 code2 code3 code4 code5 code6 arum_gyre

* supply and reference ramp in 100 us; reset is released as soon as the supply is valid
vdd vdd 0 pwl(0 0 100u {vdd})
vref vref_src 0 pwl(0 0 100u {vref})
rvref vref_src vref 100
vrst rst_src 0 pwl(0 0 100u 0 100.005u {vdd})
rrst rst_src rst_n 1k

* bench clock through 1 kOhm with 5 ns edges, 660 cycles cover the calibration
vclk clk_src 0 pulse(0 {vdd} 0 5n 5n 15.2538u 30.5176u 660)
rclk clk_src clk 1k

* 20 mV peak differential tone from 19 ms, just after done, 100 kOhm a side around vcm
vsig sig 0 dc 0 sin(0 20m 25 19m)
* the source senses vcm without loading it, as a preceding stage's common-mode loop would
ecm cm_src 0 vcm 0 1
esp sp cm_src sig 0 0.5
esn sn cm_src sig 0 -0.5
rsp sp in_p 100k
rsn sn in_n 100k

* output load
clp out_p 0 2p
cln out_n 0 2p

* coarser tolerance and the usual truncation factor, which ngspice cuts to 1 for the
* co-simulation otherwise; the filter bench takes the same step
.option reltol=1e-3 xtrtol=7

.control
save v(out_p) v(out_n) v(done) v(xdut.vcore) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
tran 2u 65m 0 20u

* calibration
meas tran done_s when v(done)=0.6 rise=1
let cal_ms = (done_s - 100u) * 1e3
print cal_ms
let last = length(time) - 1
let code = (v(code0)[last] gt 0.6) + 2 * (v(code1)[last] gt 0.6) + 4 * (v(code2)[last] gt 0.6)
let code = code + 8 * (v(code3)[last] gt 0.6) + 16 * (v(code4)[last] gt 0.6)
let code = code + 32 * (v(code5)[last] gt 0.6) + 64 * (v(code6)[last] gt 0.6)
print code
meas tran rail_v find v(xdut.vcore) at=20m

* tone gain over the last period
let vout = v(out_p) - v(out_n)
* one period from 25 ms, when the ladder has long settled from the tone's start
let vsin = vout * sin(2 * pi * 25 * (time - 19m))
let vcos = vout * cos(2 * pi * 25 * (time - 19m))
meas tran as integ vsin from=25m to=65m
meas tran ac integ vcos from=25m to=65m
let amplitude = 2 / 40m * sqrt(as^2 + ac^2)
let gain25_db = 20 * log10(amplitude / 20m)
print gain25_db
.endc
.end
