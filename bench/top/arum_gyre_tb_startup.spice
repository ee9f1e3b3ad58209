* arum_gyre start-up: supply ramp to a settled rail and output common mode

.include netlist/ladder.spice
.include netlist/arum_gyre.spice
.model cal_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sar.vvp"]

xdut vdd 0 vref clk rst_n in_p in_n out_p out_n vcm done
+ code0 code1 code2 code3 code4 code5 code6 arum_gyre

* supply and reference ramp in 100 us, reset held so the code stays at 64
* The clock runs, because the co-simulated logic only acts on an input event.
vdd vdd 0 pwl(0 0 100u {vdd})
vref vref_src 0 pwl(0 0 100u {vref})
rvref vref_src vref 100
vrst rst_n 0 0
vclk clk_src 0 pulse(0 {vdd} 0 5n 5n 15.2538u 30.5176u)
rclk clk_src clk 1k

* input at vcm through 100 kOhm a side, output load
* the source senses vcm without loading it, as a preceding stage's common-mode loop would
ecm cm_src 0 vcm 0 1
rsp cm_src in_p 100k
rsn cm_src in_n 100k
clp out_p 0 2p
cln out_n 0 2p

.control
save v(xdut.vcore) v(out_p) v(out_n) v(vcm)
tran 2u 3m 0 5u
let last = length(time) - 1
let rail_end = v(xdut.vcore)[last]
let cm = (v(out_p) + v(out_n)) / 2
let cm_end = cm[last]
let rail_error = abs(v(xdut.vcore) - rail_end)
let cm_error = abs(cm - cm_end)
meas tran rail_settle when rail_error=1m cross=last
meas tran cm_settle when cm_error=1m cross=last
let settled = rail_settle
if cm_settle > rail_settle
  let settled = cm_settle
end
let settle_ms = (settled - 100u) * 1e3
print rail_end
print cm_end
print settle_ms
.endc
.end
