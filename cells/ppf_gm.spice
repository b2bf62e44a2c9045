.subckt ppf_gm vdd vss vbn gip gqp gin gqn dip dqp din dqn

* I PAIR
xmi1 din gip si1 vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  ; gm/Id near 16 at 90 uA, L for matching
xmi2 dip gin si2 vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xrsi si1 si2 vss rppd w=2u l=17.3u b=0  ; 2.3 kohm, gm Rs/2 about 1.8
xrli1 vdd din vss rppd w=2u l=18.2u b=0  ; 2.4 kohm load sets the next stage's bias
xrli2 vdd dip vss rppd w=2u l=18.2u b=0
xmti1 si1 vbn vss vss sg13_lv_nmos w=36u l=1u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u  ; 90 uA split tail, Vdsat near 0.15 V at tt
xmti2 si2 vbn vss vss sg13_lv_nmos w=36u l=1u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u

* Q PAIR
xmq1 dqn gqp sq1 vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmq2 dqp gqn sq2 vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xrsq sq1 sq2 vss rppd w=2u l=17.3u b=0
xrlq1 vdd dqn vss rppd w=2u l=18.2u b=0
xrlq2 vdd dqp vss rppd w=2u l=18.2u b=0
xmtq1 sq1 vbn vss vss sg13_lv_nmos w=36u l=1u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u
xmtq2 sq2 vbn vss vss sg13_lv_nmos w=36u l=1u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u

.ends ppf_gm
