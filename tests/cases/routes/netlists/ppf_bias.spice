* ppf_bias, a small test case in the form of a Magic extraction
.subckt ppf_bias vdd vss vbn
X0 vbn vbn vss vss sg13_lv_nmos w=9u l=1u
Cw0 vbn vss 12e-15
Cw1 vbn core 3e-15
.ends ppf_bias
