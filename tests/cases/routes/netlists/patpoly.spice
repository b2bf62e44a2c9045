* patpoly, a small test case in the form of a Magic extraction
.subckt patpoly vdd vss inp inn outp outn
X0 inp g1p xarray_lagp rppd w=1u l=10u
X1 inn g1n xarray_lagn rppd w=1u l=10u
X2 d1p g1p xgm1_si vss sg13_lv_nmos w=5u l=0.5u
X3 d1n g1n xgm1_si vss sg13_lv_nmos w=5u l=0.5u
X4 xgm1_si bias vss vss sg13_lv_nmos w=9u l=1u
X5 outp d1p xgm2_si vss sg13_lv_nmos w=5u l=0.5u
X6 outn d1n xgm2_si vss sg13_lv_nmos w=5u l=0.5u
X7 xgm2_si bias vss vss sg13_lv_nmos w=9u l=1u
X8 bias bias vss vss sg13_lv_nmos w=9u l=1u
Cw0 inp vss 1.15e-14
Cw1 inn vss 13e-15
Cw2 inp inn 1.5e-15
Cw3 g1p vss 32e-15
Cw4 g1n vss 29.75e-15
Cw5 g1p xarray_lagp 4e-15
Cw6 g1n vdd 2f
Cw7 g1p xgm1_si 1e-15
Cw8 g1n xgm1_si 0.25e-15
Cw9 d1p vss 17e-15
Cw10 d1n vss 18.5e-15
Cw11 d1p d1n 1.5e-15
Cw12 d1p xgm2_si 1e-15
Cw13 bias vss 112e-15
Cw14 bias xbias_core 3e-15
Cw15 outp vss 9e-15
Cw16 outn vss 9e-15
Cw17 outp outn 0.5e-15
.ends patpoly
