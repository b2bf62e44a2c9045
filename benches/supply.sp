* patpoly differential output over a ripple on vdd, at 30 MHz in the first band and 60 MHz in the second
.include receiver.sp

vsupply vdd 0 dc {vdd} ac 1

.control
set num_threads=1

* SIGNAL INPUTS OFF
alter @vacip[acmag] = 0
alter @vacqp[acmag] = 0
alter @vacin[acmag] = 0
alter @vacqn[acmag] = 0

* The worse of the I and Q differential outputs sets the figure.
ac lin 1 30e6 30e6
let leak_i = mag(v(outip) - v(outin))
let leak_q = mag(v(outqp) - v(outqn))
let supply_rejection_30m_db = -db(leak_i)
if leak_q gt leak_i
  let supply_rejection_30m_db = -db(leak_q)
end
let common_30m_db = db((v(outip) + v(outin) + v(outqp) + v(outqn))/4)
print supply_rejection_30m_db common_30m_db

alterparam band=1
reset
alter @vacip[acmag] = 0
alter @vacqp[acmag] = 0
alter @vacin[acmag] = 0
alter @vacqn[acmag] = 0
ac lin 1 60e6 60e6
let leak_i = mag(v(outip) - v(outin))
let leak_q = mag(v(outqp) - v(outqn))
let supply_rejection_60m_db = -db(leak_i)
if leak_q gt leak_i
  let supply_rejection_60m_db = -db(leak_q)
end
let common_60m_db = db((v(outip) + v(outin) + v(outqp) + v(outqn))/4)
print supply_rejection_60m_db common_60m_db
.endc
.end
