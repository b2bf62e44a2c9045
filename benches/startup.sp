* patpoly start-up from a fast and a slow supply ramp
.include receiver.sp
.param ramp=1u

vsupply vdd 0 dc 0 pwl(0 0 {ramp} {vdd})
.option method=gear

.control
set num_threads=1

* 1 us ramp
alterparam ramp=1u
reset
tran 10n 61u
let supply = -i(vsupply)
meas tran fast_final find supply at=51e-6
let away = (abs(supply - fast_final) gt 0.05 * fast_final) * (time ge 1e-6) * (time le 51e-6)
let fast_settle = abs(vecmax((time - 1e-6) * away))

* 1 ms ramp
alterparam ramp=1m
reset
tran 100n 1.06m 0 1u
let supply = -i(vsupply)
meas tran slow_final find supply at=1.05e-3
let away = (abs(supply - slow_final) gt 0.05 * slow_final) * (time ge 1e-3) * (time le 1.05e-3)
let slow_settle = abs(vecmax((time - 1e-3) * away))

* worse ramp
let fast_time = tran1.fast_settle
let fast_current = tran1.fast_final
let slow_is_worse = slow_settle gt fast_time
let time_us = 1e6 * (slow_is_worse * slow_settle + (1 - slow_is_worse) * fast_time)
let idd_ma = 1e3 * (slow_is_worse * slow_final + (1 - slow_is_worse) * fast_current)
print time_us
print idd_ma
.endc
.end
