* written here for the finger merge test
.subckt stage vdd vss g d s
X0 d g s vss sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.5u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.5u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=1.7p pd=10.68u as=2.9p ps=15u w=5u l=0.5u pre_layout=0
X3 s g d vss sg13_lv_nmos ad=2.9p pd=15u as=1.7p ps=10.68u w=5u l=0.5u pre_layout=0
X4 d g s vss sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=1u pre_layout=0
X5 d g s vss rppd l=16.64u w=2u b=0
C0 d vss 1.5e-15
.ends stage
