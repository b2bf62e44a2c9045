* ppf_gm, a small test case in the form of a Magic extraction
.subckt ppf_gm vdd vss vbn gp gn dp dn
X0 dp gp si vss sg13_lv_nmos w=5u l=0.5u
X1 dn gn si vss sg13_lv_nmos w=5u l=0.5u
X2 si vbn vss vss sg13_lv_nmos w=9u l=1u
Cw0 gp vss 5e-15
Cw1 gn vss 6e-15
Cw2 gp si 1e-15
Cw3 dp vss 8e-15
Cw4 dn vss 9e-15
Cw5 dp dn 0.5e-15
Cw6 vbn vss 30e-15
.ends ppf_gm
