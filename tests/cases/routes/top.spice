.subckt patpoly vdd vss inp inn outp outn

* NETWORK
xarray vdd vss inp inn
+ g1p g1n ppf_array

* GAIN STAGES
xgm1 vdd vss bias g1p g1n d1p d1n ppf_gm
xgm2 vdd vss bias d1p d1n outp outn ppf_gm

* BIAS
xbias vdd vss bias ppf_bias

.ends patpoly
