* ppf_bias alone, released from a held zero-current core

vsupply vdd 0 dc {vdd}
xdut vdd 0 vbn vcm ppf_bias
cvbn vbn 0 8p  ; gates of the sixteen tails and four sinks

* HELD CORE
* Solved into the operating point with the supply up, and released at t = 0.
.ic v(xdut.vn)=0 v(xdut.vpb)={vdd}

.option method=gear reltol=1e-4

.control
set num_threads=1
let never_us = 1e6  ; a core that never started
let floor_ua = 10

tran 10n 60u
let supply = -i(vsupply)
meas tran final find supply at=50e-6
let away = (abs(supply - final) gt 0.05 * final) * (time le 50e-6)
let startup_held_us = 1e6 * abs(vecmax(time * away))
let idd_ua = 1e6 * final
if idd_ua lt floor_ua
  let startup_held_us = never_us
end
print startup_held_us
print idd_ua
.endc
.end
