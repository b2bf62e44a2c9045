* patpoly supply current after power-up
.include receiver.sp

vsupply vdd 0 dc 0 pwl(0 0 1u {vdd})

.option method=gear
.tran 2n 10u
.meas tran idd_mean avg i(vsupply) from=9u to=10u
.meas tran idd_ma param='-idd_mean*1e3'
.end
