* patpoly supply current after power-up
.include receiver.sp

vsupply vdd 0 dc 0 pwl(0 0 1u {vdd})

.option method=gear

.control
set num_threads=1
tran 2n 10u
meas tran idd_mean avg i(vsupply) from=9u to=10u
let idd_ma = -idd_mean*1e3
print idd_ma

* SECOND BAND
alterparam band=1
reset
tran 2n 10u
meas tran idd_band2_mean avg i(vsupply) from=9u to=10u
let band2_idd_ma = -idd_band2_mean*1e3
print band2_idd_ma
.endc
.end
