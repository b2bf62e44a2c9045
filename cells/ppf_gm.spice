.subckt ppf_boost sa sb trim2 trim1 trim0 bandn vdd vss

* FIXED CAPACITOR
xcf sa sb cap_cmim w=20.2u l=20.25u  ; 0.62 pF, with the first band's part 1.04 pF, 0.74 C_S like the arms' fixed share

* FIRST BAND PART
* The second band wants about 0.7 of the first band's boost time constant, not half, since the gate
* and wire capacitance is twice as large against the halved arms. The sources sit near 0.3 V at
* slow_cold, where only an NMOS turns on, so the switches take bandn, high in the first band.
* Two mirrored branches give both sources the same junction.
xcfa sa xa cap_cmim w=11.85u l=11.85u  ; 0.21 pF each, 0.42 pF across the sources
xna xa bandn sb vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; a few % of a radian at 60 MHz in series with 0.21 pF
xcfb sb xb cap_cmim w=11.85u l=11.85u
xnb xb bandn sa vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* SWITCHED BITS
* Each bit hangs from both sources to vdd, so its PMOS switch sees the whole supply as gate drive
* and takes the trim pin itself. An NMOS switch at the sources (near 0.5 V at slow_cold) barely turns on.
xc0a sa bit0a cap_cmim w=11.8u l=11.8u  ; 210 fF a side, one LSB of 7.5 % of C_S across the sources
xs0a bit0a trim0 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; Ron C about 2 % of a radian at 45 MHz
xc0b sb bit0b cap_cmim w=11.8u l=11.8u
xs0b bit0b trim0 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xc1a sa bit1a cap_cmim w=16.75u l=16.75u  ; two LSB
xs1a bit1a trim1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xc1b sb bit1b cap_cmim w=16.75u l=16.75u
xs1b bit1b trim1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xc2a sa bit2a cap_cmim w=23.7u l=23.7u  ; four LSB
xs2a bit2a trim2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xc2b sb bit2b cap_cmim w=23.7u l=23.7u
xs2b bit2b trim2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

.ends ppf_boost


.subckt ppf_gm vdd vss vbn trim2 trim1 trim0 bandn gip gqp gin gqn dip dqp din dqn

* I PAIR
xmi1 din gip si1 vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  ; gm/Id near 16 at 90 uA, L for matching
xmi2 dip gin si2 vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xrsi si1 si2 vss rppd w=2u l=17.3u b=0  ; 2.3 kohm, gm Rs/2 about 1.8
xbsi si1 si2 trim2 trim1 trim0 bandn vdd vss ppf_boost  ; zero near 45 MHz lifts the top of the band
xrli1 vdd din vss rppd w=2u l=16.1u b=0  ; 2.12 kohm, stiff against the next network's input
xrli2 vdd dip vss rppd w=2u l=16.1u b=0
xmti1 si1 vbn vss vss sg13_lv_nmos w=36u l=1u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u  ; 90 uA split tail, Vdsat near 0.15 V at tt
xmti2 si2 vbn vss vss sg13_lv_nmos w=36u l=1u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u

* Q PAIR
xmq1 dqn gqp sq1 vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmq2 dqp gqn sq2 vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xrsq sq1 sq2 vss rppd w=2u l=17.3u b=0
xbsq sq1 sq2 trim2 trim1 trim0 bandn vdd vss ppf_boost
xrlq1 vdd dqn vss rppd w=2u l=16.1u b=0
xrlq2 vdd dqp vss rppd w=2u l=16.1u b=0
xmtq1 sq1 vbn vss vss sg13_lv_nmos w=36u l=1u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u
xmtq2 sq2 vbn vss vss sg13_lv_nmos w=36u l=1u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u

.ends ppf_gm
