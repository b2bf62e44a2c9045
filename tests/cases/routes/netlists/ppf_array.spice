* ppf_array, a small test case in the form of a Magic extraction
.subckt ppf_array vdd vss in1p in1n out1p out1n
X0 in1p out1p lagp rppd w=1u l=10u
X1 in1n out1n lagn rppd w=1u l=10u
Cw0 in1p vss 10e-15
Cw1 in1n vss 11e-15
Cw2 in1p in1n 1e-15
Cw3 out1p vss 2.0e-14
Cw4 out1n vss 21e-15
Cw5 out1p lagp 4e-15
Cw6 out1n vdd 2f
.ends ppf_array
