* patpoly start-up from two supply ramps and from a held zero-current core
.include receiver.sp
.param ramp=1u held=0

vsupply vdd 0 dc 0 pwl(0 {held*vdd} {ramp} {vdd})

* ZERO-CURRENT CORE
* Solved into the operating point at t = 0 and released there. With held = 0 the supply starts at 0 V
* and this is the all-zero state that a ramp starts from anyway.
.ic v(xdut.xbias.vn)=0 v(xdut.xbias.vpb)={held*vdd}

.option method=gear

.control
set num_threads=1
let never_us = 1e6  ; a run that never settles
let floor_ma = 0.5  ; the startup_current row's floor

* 1 US RAMP
alterparam held=0
alterparam ramp=1u
reset
tran 10n 61u
let supply = -i(vsupply)
meas tran fast_final find supply at=51e-6
let away = (abs(supply - fast_final) gt 0.05 * fast_final) * (time ge 1e-6) * (time le 51e-6)
let fast_time_us = 1e6 * abs(vecmax((time - 1e-6) * away))
let fast_idd_ma = 1e3 * fast_final
if fast_idd_ma lt floor_ma
  let fast_time_us = never_us
end

* 1 MS RAMP
alterparam ramp=1m
reset
tran 100n 1.06m 0 1u
let supply = -i(vsupply)
meas tran slow_final find supply at=1.05e-3
let away = (abs(supply - slow_final) gt 0.05 * slow_final) * (time ge 1e-3) * (time le 1.05e-3)
let slow_time_us = 1e6 * abs(vecmax((time - 1e-3) * away))
let slow_idd_ma = 1e3 * slow_final
if slow_idd_ma lt floor_ma
  let slow_time_us = never_us
end

* HELD CORE, RELEASED AT 0
alterparam held=1
alterparam ramp=1n
reset
tran 10n 60u
let supply = -i(vsupply)
meas tran held_final find supply at=50e-6
let away = (abs(supply - held_final) gt 0.05 * held_final) * (time le 50e-6)
let held_time_us = 1e6 * abs(vecmax(time * away))
let held_idd_ma = 1e3 * held_final
if held_idd_ma lt floor_ma
  let held_time_us = never_us
end

* WORST OF THE THREE
let fast_time_us = tran1.fast_time_us
let fast_idd_ma = tran1.fast_idd_ma
let slow_time_us = tran2.slow_time_us
let slow_idd_ma = tran2.slow_idd_ma
let time_us = fast_time_us
let idd_ma = fast_idd_ma
if slow_time_us gt time_us
  let time_us = slow_time_us
end
if held_time_us gt time_us
  let time_us = held_time_us
end
if slow_idd_ma lt idd_ma
  let idd_ma = slow_idd_ma
end
if held_idd_ma lt idd_ma
  let idd_ma = held_idd_ma
end
print fast_time_us slow_time_us held_time_us fast_idd_ma slow_idd_ma held_idd_ma
print time_us
print idd_ma
.endc
.end
