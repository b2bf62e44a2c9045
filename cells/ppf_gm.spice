.subckt ppf_boost sa sb trim2 trim1 trim0 band bandn vdd vss

* The second band keeps 0.68 of the first band's boost time constant, not half, since the gate and
* wire capacitance is twice as large against the halved arms. So 0.32 of every capacitor is a first
* band part behind band switches, and the code moves R_S C_S by the arms' ratio in both bands.

* FIXED CAPACITOR
xcf sa sb cap_cmim w=22.45u l=22.5u  ; 0.76 pF, with the first band's part 1.12 pF, 0.74 C_S like the arms' fixed share

* FIXED, FIRST BAND PART
* The sources sit near 0.3 V at slow_cold, where only an NMOS turns on, so these switches take
* bandn, high in the first band. Two mirrored branches give both sources the same junction.
xcfa sa xa cap_cmim w=10.95u l=10.95u  ; 0.18 pF each, 0.36 pF across the sources
xna xa bandn sb vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.52p ps=14.04u pd=9.52u  ; a few % of a radian at 45 MHz at slow_cold
xcfb sb xb cap_cmim w=10.95u l=10.95u
xnb xb bandn sa vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.52p ps=14.04u pd=9.52u

* SWITCHED BITS
* Each bit hangs from both sources to vdd, so its PMOS switch sees the whole supply as gate drive
* and takes the trim pin itself. An NMOS switch at the sources (near 0.5 V at slow_cold) barely turns on.
xc0a sa bit0a cap_cmim w=10.05u l=10.1u  ; 154 fF a side, with its first band part one LSB of 7.5 % of C_S across the sources
xs0a bit0a trim0 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; Ron C about 1.5 % of a radian at 45 MHz
xc0b sb bit0b cap_cmim w=10.05u l=10.1u
xs0b bit0b trim0 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xc1a sa bit1a cap_cmim w=14.3u l=14.3u  ; two LSB
xs1a bit1a trim1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xc1b sb bit1b cap_cmim w=14.3u l=14.3u
xs1b bit1b trim1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xc2a sa bit2a cap_cmim w=20.25u l=20.25u  ; four LSB
xs2a bit2a trim2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xc2b sb bit2b cap_cmim w=20.25u l=20.25u
xs2b bit2b trim2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* BITS, FIRST BAND PART
* Each side's three parts share one band switch at the vdd end, where it has the whole supply as
* gate drive and takes the band pin itself.
xc0c sa bit0c cap_cmim w=6.95u l=6.95u  ; 74 fF
xs0c bit0c trim0 topa vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc1c sa bit1c cap_cmim w=9.85u l=9.85u
xs1c bit1c trim1 topa vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xc2c sa bit2c cap_cmim w=13.95u l=13.95u
xs2c bit2c trim2 topa vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xbanda topa band vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u  ; carries all three parts, 0.51 pF
xc0d sb bit0d cap_cmim w=6.95u l=6.95u
xs0d bit0d trim0 topb vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc1d sb bit1d cap_cmim w=9.85u l=9.85u
xs1d bit1d trim1 topb vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xc2d sb bit2d cap_cmim w=13.95u l=13.95u
xs2d bit2d trim2 topb vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xbandb topb band vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

.ends ppf_boost


.subckt ppf_gm vdd vss vbn trim2 trim1 trim0 band bandn gip gqp gin gqn dip dqp din dqn

* I PAIR
xmi1 din gip si1 vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  ; gm/Id near 16 at 90 uA, L for matching
xmi2 dip gin si2 vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xrsi si1 si2 vss rppd w=2u l=17.3u b=0  ; 2.3 kohm, gm Rs/2 about 1.8
xbsi si1 si2 trim2 trim1 trim0 band bandn vdd vss ppf_boost  ; zero near 45 MHz lifts the top of the band
xrli1 vdd din vss rppd w=2u l=16.60u b=0  ; 2.20 kohm, stiff against the next network's input
xrli2 vdd dip vss rppd w=2u l=16.60u b=0
xmti1 si1 vbn vss vss sg13_lv_nmos w=36u l=1u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u  ; 90 uA split tail, Vdsat near 0.15 V at tt
xmti2 si2 vbn vss vss sg13_lv_nmos w=36u l=1u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u

* Q PAIR
xmq1 dqn gqp sq1 vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmq2 dqp gqn sq2 vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xrsq sq1 sq2 vss rppd w=2u l=17.3u b=0
xbsq sq1 sq2 trim2 trim1 trim0 band bandn vdd vss ppf_boost
xrlq1 vdd dqn vss rppd w=2u l=16.60u b=0
xrlq2 vdd dqp vss rppd w=2u l=16.60u b=0
xmtq1 sq1 vbn vss vss sg13_lv_nmos w=36u l=1u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u
xmtq2 sq2 vbn vss vss sg13_lv_nmos w=36u l=1u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u

.ends ppf_gm
