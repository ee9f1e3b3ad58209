* dac settling after code steps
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

* dac loaded by the regulator input, the regulator by the core
xdac vref code0 code1 code2 code3 code4 code5 code6 code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 code_n6 vset 0 dac
xreg vset vref vcore vdd 0 regulator
xwvset vset 0 cparasitic c=20f
xwvcore vcore 0 cparasitic c=150f
xload1 loada1 loadb1 loadb1 loada1 vcore 0 ota
xload2 loada2 loadb2 loadb2 loada2 vcore 0 ota
xload3 loada3 loadb3 loadb3 loada3 vcore 0 ota
xload4 loada4 loadb4 loadb4 loada4 vcore 0 ota
xload5 loada5 loadb5 loadb5 loada5 vcore 0 ota
xload6 loada6 loadb6 loadb6 loada6 vcore 0 ota
xload7 loada7 loadb7 loadb7 loada7 vcore 0 ota
xload8 loada8 loadb8 loadb8 loada8 vcore 0 ota
xload9 loada9 loadb9 loadb9 loada9 vcore 0 ota
xload10 loada10 loadb10 loadb10 loada10 vcore 0 ota
xload11 loada11 loadb11 loadb11 loada11 vcore 0 ota
xload12 loada12 loadb12 loadb12 loada12 vcore 0 ota
xload13 loada13 loadb13 loadb13 loada13 vcore 0 ota
.nodeset v(vcore)=0.4 v(xreg.tap)=0.2 v(vset)=0.2

.control
tran 1u 2m 0 1u

* code values at the end of each step
meas tran vset_code127 find v(vset) at=0.499m
meas tran vset_code0 find v(vset) at=0.899m
meas tran vset_code64 find v(vset) at=1.299m
meas tran vset_code63 find v(vset) at=1.699m
meas tran vset_code64_again find v(vset) at=1.999m

* settling: the last time vset is 0.1 LSB (0.1181 mV) off the value at the step's end
let error_up = abs(v(vset) - vset_code127)
let error_down = abs(v(vset) - vset_code0)
let error_mid = abs(v(vset) - vset_code64)
let error_carry_down = abs(v(vset) - vset_code63)
let error_carry_up = abs(v(vset) - vset_code64_again)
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

* CPU time of this ngspice process
shell sh $ROOT/bench/cal_sar/cpu_time.sh $$
.endc
.end
