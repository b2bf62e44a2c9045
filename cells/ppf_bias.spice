.subckt ppf_bias vdd vss vbn vcm

* CONSTANT-GM CORE
xm1 vn vn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; quarter of a pair device, gm tracks the pairs
xm2 vpb vn sb vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  ; K = 4, a pair device copy
xrb sb vss vss rppd w=2u l=26u b=0  ; R_B, 3.4 kohm puts the core near 20 uA and the tails at 90 uA
xm3 vn vpb vdd vdd sg13_lv_pmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u  ; long L for mirror accuracy
xm4 vpb vpb vdd vdd sg13_lv_pmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* START-UP
xms1 st vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak pull-up, a fraction of a uA once running
xms2 st vn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; holds st well below vn at cold
xms3 vpb st vn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; injects into the core while vn is low

* TAIL MIRROR REFERENCE
xm5 vbn vpb vdd vdd sg13_lv_pmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmr vbn vbn vss vss sg13_lv_nmos w=9u l=1u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u  ; one tail finger, the tails carry 4.6x its current at their higher Vds

* VCM REPLICA
xrl1a vdd rl1a vss rppd w=2u l=18.2u b=0  ; four load segments a side, quarter current
xrl1b rl1a rl1b vss rppd w=2u l=18.2u b=0
xrl1c rl1b rl1c vss rppd w=2u l=18.2u b=0
xrl1d rl1c vcm vss rppd w=2u l=18.2u b=0
xrl2a vdd rl2a vss rppd w=2u l=18.2u b=0
xrl2b rl2a rl2b vss rppd w=2u l=18.2u b=0
xrl2c rl2b rl2c vss rppd w=2u l=18.2u b=0
xrl2d rl2c vcm vss rppd w=2u l=18.2u b=0
xmp1 vcm vcm sr1 vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; gate at its own drain, as in a stage fed by the one before
xmp2 vcm vcm sr2 vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xrsa sr1 rsa vss rppd w=2u l=16.7u b=0  ; degeneration, four segments
xrsb rsa rsb vss rppd w=2u l=16.7u b=0
xrsc rsb rsc vss rppd w=2u l=16.7u b=0
xrsd rsc sr2 vss rppd w=2u l=16.7u b=0
xmt1 sr1 vbn vss vss sg13_lv_nmos w=9u l=1u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xmt2 sr2 vbn vss vss sg13_lv_nmos w=9u l=1u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u

.ends ppf_bias
