* dac and gm_ref settling after code steps
* bench supplies
vsup vsup 0 {vdd}
rsup vsup vdd 1
cvdd vdd 0 100p
vrefsrc vrefsrc 0 {vref}
rref vrefsrc vref 1k

* code 0, then 127 at 0.1 ms, 0 at 0.5 ms, 64 at 0.9 ms, 63 at 1.3 ms and 64 at 1.7 ms
* Bits 0 to 5 always move together here, so they share one source pair. Each line has
* its own 2 kOhm, which stands for the kit buffer that drives it in the chip.
vlow cinlow 0 pwl(0 0 0.1m 0 0.10001m {vdd} 0.5m {vdd} 0.50001m 0 1.3m 0 1.30001m {vdd} 1.7m {vdd} 1.70001m 0)
vlown cinlown 0 pwl(0 {vdd} 0.1m {vdd} 0.10001m 0 0.5m 0 0.50001m {vdd} 1.3m {vdd} 1.30001m 0 1.7m 0 1.70001m {vdd})
vhigh cinhigh 0 pwl(0 0 0.1m 0 0.10001m {vdd} 0.5m {vdd} 0.50001m 0 0.9m 0 0.90001m {vdd} 1.3m {vdd} 1.30001m 0 1.7m 0 1.70001m {vdd})
vhighn cinhighn 0 pwl(0 {vdd} 0.1m {vdd} 0.10001m 0 0.5m 0 0.50001m {vdd} 0.9m {vdd} 0.90001m 0 1.3m 0 1.30001m {vdd} 1.7m {vdd} 1.70001m 0)
rc0 cinlow code0 2k
rn0 cinlown code_n0 2k
rc1 cinlow code1 2k
rn1 cinlown code_n1 2k
rc2 cinlow code2 2k
rn2 cinlown code_n2 2k
rc3 cinlow code3 2k
rn3 cinlown code_n3 2k
rc4 cinlow code4 2k
rn4 cinlown code_n4 2k
rc5 cinlow code5 2k
rn5 cinlown code_n5 2k
rc6 cinhigh code6 2k
rn6 cinhighn code_n6 2k

* dac loaded by gm_ref, gm_ref by the regulator's input gate
xdac vref code0 code1 code2 code3 code4 code5 code6 code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 vdac 0 dac
xgmref vdac vref vset vdd 0 gm_ref
xwvdac vdac 0 cparasitic c=20f
xmload vload vset vload vdd sg13_lv_pmos w=4u l=10u as=1.92p ad=1.92p ps=8.96u pd=8.96u
iload vdd vload 2n
xwvset vset 0 cparasitic c=20f

.control
tran 1u 2m 0 1u

* levels at the end of each step
meas tran vdac_code127 find v(vdac) at=0.499m
meas tran vdac_code0 find v(vdac) at=0.899m
meas tran vdac_code64 find v(vdac) at=1.299m
meas tran vdac_code63 find v(vdac) at=1.699m
meas tran vdac_code64_again find v(vdac) at=1.999m
meas tran vset_code127 find v(vset) at=0.499m
meas tran vset_code0 find v(vset) at=0.899m
meas tran vset_code64 find v(vset) at=1.299m
meas tran vset_code63 find v(vset) at=1.699m
meas tran vset_code64_again find v(vset) at=1.999m

* settling of vdac: the last time it is 0.1 LSB (0.1181 mV) off the step's end value
let error_up = abs(v(vdac) - vdac_code127)
let error_down = abs(v(vdac) - vdac_code0)
let error_mid = abs(v(vdac) - vdac_code64)
let error_carry_down = abs(v(vdac) - vdac_code63)
let error_carry_up = abs(v(vdac) - vdac_code64_again)
meas tran t_up when error_up=0.1181m fall=last from=0.1m to=0.499m
meas tran t_down when error_down=0.1181m fall=last from=0.5m to=0.899m
meas tran t_mid when error_mid=0.1181m fall=last from=0.9m to=1.299m
meas tran t_carry_down when error_carry_down=0.1181m fall=last from=1.3m to=1.699m
meas tran t_carry_up when error_carry_up=0.1181m fall=last from=1.7m to=1.999m
let settle_up_us = (t_up - 0.1m)*1e6
let settle_down_us = (t_down - 0.5m)*1e6
let settle_mid_us = (t_mid - 0.9m)*1e6
let settle_carry_down_us = (t_carry_down - 1.3m)*1e6
let settle_carry_up_us = (t_carry_up - 1.7m)*1e6
print settle_up_us settle_down_us settle_mid_us settle_carry_down_us settle_carry_up_us

* settling of vset, to 0.1 of its own step between codes 63 and 64
let vset_lsb = abs(vset_code64_again - vset_code63)
let vset_tolerance = 0.1*vset_lsb
let vset_lsb_mv = vset_lsb*1000
print vset_lsb_mv
let verror_up = abs(v(vset) - vset_code127)
let verror_down = abs(v(vset) - vset_code0)
let verror_mid = abs(v(vset) - vset_code64)
meas tran tv_up when verror_up=$&vset_tolerance fall=last from=0.1m to=0.499m
meas tran tv_down when verror_down=$&vset_tolerance fall=last from=0.5m to=0.899m
meas tran tv_mid when verror_mid=$&vset_tolerance fall=last from=0.9m to=1.299m
let vset_settle_up_us = (tv_up - 0.1m)*1e6
let vset_settle_down_us = (tv_down - 0.5m)*1e6
let vset_settle_mid_us = (tv_mid - 0.9m)*1e6
print vset_settle_up_us vset_settle_down_us vset_settle_mid_us

* CPU time of this ngspice process
shell sh $ROOT/bench/cal_sar/cpu_time.sh $$
.endc
.end
