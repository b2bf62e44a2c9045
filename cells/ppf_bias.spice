.subckt ppf_bias vdd vss vbn vcm

* CONSTANT-GM CORE
xm1 vn vn vss vss sg13_lv_nmos w=18u l=1u ng=2 as=6.1p ad=3.4p ps=37u pd=18.5u  ; the pairs' current per square, so the core holds their gm
xm2 vm2 vn sb vss sg13_lv_nmos w=72u l=1u ng=8 as=16.2p ad=13.7p ps=92u pd=76u  ; K = 4, L = 1 um for less DIBL
xmc2 vpb vcc vm2 vss sg13_lv_nmos w=72u l=1u ng=8 as=16.2p ad=13.7p ps=92u pd=76u  ; holds M2's drain while vpb moves with vdd
xrb sb vss vss rppd w=2u l=22u b=0  ; R_B, core near 20 uA at tt
xm3 vn vpb vdd vdd sg13_lv_pmos w=96u l=4u ng=16 as=32.6p ad=16.3p ps=200u pd=100u  ; L = 4 um for little CLM, wide for a low Vov at 1.08 V
xm4 vpb vpb vdd vdd sg13_lv_pmos w=96u l=4u ng=16 as=32.6p ad=16.3p ps=200u pd=100u

* CASCODE GATE
* A diode at M1's current per square plus an I R_B-like drop, so vm2 sits near 0.3 V at every corner
* with room on both sides.
xm6 vcc vpb vdd vdd sg13_lv_pmos w=96u l=4u ng=16 as=32.6p ad=16.3p ps=200u pd=100u
xrc vcc vcd vss rppd w=1u l=36u b=0  ; about 9 kohm
xmdc vcd vcd vss vss sg13_lv_nmos w=9u l=0.5u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u

* START-UP
xms1 st vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak pull-up, a fraction of a uA once running
xms2 st vn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; holds st well below vn at cold
xms3 vpb st vn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; injects into the core while vn is low

* TAIL REFERENCE
* xmr runs at the tails' own drain voltage: the amplifier holds sref at the replica tail's drain sr1,
* so the tails copy I_ref whatever vdd does to their drains.
xm5 sref vpb vdd vdd sg13_lv_pmos w=96u l=4u ng=16 as=32.6p ad=16.3p ps=200u pd=100u  ; I_ref, Vds near I R_L + Vgs at every supply
xmr sref gr vss vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; a tail scaled to I_ref
xmon vpo vn vss vss sg13_lv_nmos w=2.25u l=1u ng=1 as=0.77p ad=0.77p ps=5.18u pd=5.18u  ; an eighth of M1, so the amplifier tracks the core
xmod vpo vpo vdd vdd sg13_lv_pmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  ; low-Vov gate for the amplifier tail
xmot ot vpo vdd vdd sg13_lv_pmos w=80u l=1u ng=16 as=18.2p ad=15.2p ps=107u pd=86u  ; about 5 uA
xmoa oa sref ot vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  ; weak inversion, inputs sit near 0.4 V at 1.08 V
xmob gr sr1 ot vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmla oa oa vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmlb gr oa vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpu gr vpb vdd vdd sg13_lv_pmos w=2.4u l=2u ng=1 as=0.82p ad=0.82p ps=5.48u pd=5.48u  ; 1 uA, lifts gr when sr1 is above the amplifier's input range
xcc gr sref cap_cmim w=7u l=7u  ; Miller capacitor across xmr
xrf gr vbn vss rppd w=1u l=40u b=0  ; keeps the tails' 8 pF out of the loop

* VCM REPLICA
xrl1a vdd rl1a vss rppd w=2u l=16.60u b=0  ; four load segments a side, quarter current
xrl1b rl1a rl1b vss rppd w=2u l=16.60u b=0
xrl1c rl1b rl1c vss rppd w=2u l=16.60u b=0
xrl1d rl1c vcm vss rppd w=2u l=16.60u b=0
xrl2a vdd rl2a vss rppd w=2u l=16.60u b=0
xrl2b rl2a rl2b vss rppd w=2u l=16.60u b=0
xrl2c rl2b rl2c vss rppd w=2u l=16.60u b=0
xrl2d rl2c vcm vss rppd w=2u l=16.60u b=0
xmp1 vcm vcm sr1 vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; gate at its own drain, as in a stage fed by the one before
xmp2 vcm vcm sr2 vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xrsa sr1 rsa vss rppd w=2u l=17.3u b=0  ; degeneration, four segments
xrsb rsa rsb vss rppd w=2u l=17.3u b=0
xrsc rsb rsc vss rppd w=2u l=17.3u b=0
xrsd rsc sr2 vss rppd w=2u l=17.3u b=0
xmt1 sr1 vbn vss vss sg13_lv_nmos w=9u l=1u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
xmt2 sr2 vbn vss vss sg13_lv_nmos w=9u l=1u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u

.ends ppf_bias
