.subckt ppf_boost sa sb trim2b trim1b trim0b vss

* FIXED CAPACITOR
xcf1 sa sb cap_cmim w=13.1u l=13.1u  ; four units give 0.74 C_S, the arms' own share
xcf2 sa sb cap_cmim w=13.1u l=13.1u
xcf3 sa sb cap_cmim w=13.1u l=13.1u
xcf4 sa sb cap_cmim w=13.1u l=13.1u

* BIT 0
xc0u1 sa bit0 cap_cmim w=8.3u l=8.3u  ; unit of 105 fF, 7.5 % of C_S like the arms' LSB
xs0u1 bit0 trim0b sb vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; Ron C about 2 % of a radian at 45 MHz, slow_cold

* BIT 1
xc1u1 sa bit1a cap_cmim w=8.3u l=8.3u
xs1u1 bit1a trim1b sb vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc1u2 sb bit1b cap_cmim w=8.3u l=8.3u  ; mirrored, so each source carries half the switch junctions
xs1u2 bit1b trim1b sa vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* BIT 2
xc2u1 sa bit2a cap_cmim w=8.3u l=8.3u
xs2u1 bit2a trim2b sb vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc2u2 sa bit2a cap_cmim w=8.3u l=8.3u
xs2u2 bit2a trim2b sb vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc2u3 sb bit2b cap_cmim w=8.3u l=8.3u
xs2u3 bit2b trim2b sa vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc2u4 sb bit2b cap_cmim w=8.3u l=8.3u
xs2u4 bit2b trim2b sa vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends ppf_boost


.subckt ppf_gm vdd vss vbn trim2b trim1b trim0b gip gqp gin gqn dip dqp din dqn

* I PAIR
xmi1 din gip si1 vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  ; gm/Id near 16 at 90 uA, L for matching
xmi2 dip gin si2 vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xrsi si1 si2 vss rppd w=2u l=17.3u b=0  ; 2.3 kohm, gm Rs/2 about 1.8
xbsi si1 si2 trim2b trim1b trim0b vss ppf_boost  ; zero near 45 MHz lifts the top of the band
xrli1 vdd din vss rppd w=2u l=15.5u b=0  ; 2.05 kohm, stiff against the next network's input
xrli2 vdd dip vss rppd w=2u l=15.5u b=0
xmti1 si1 vbn vss vss sg13_lv_nmos w=36u l=1u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u  ; 90 uA split tail, Vdsat near 0.15 V at tt
xmti2 si2 vbn vss vss sg13_lv_nmos w=36u l=1u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u

* Q PAIR
xmq1 dqn gqp sq1 vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmq2 dqp gqn sq2 vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xrsq sq1 sq2 vss rppd w=2u l=17.3u b=0
xbsq sq1 sq2 trim2b trim1b trim0b vss ppf_boost
xrlq1 vdd dqn vss rppd w=2u l=15.5u b=0
xrlq2 vdd dqp vss rppd w=2u l=15.5u b=0
xmtq1 sq1 vbn vss vss sg13_lv_nmos w=36u l=1u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u
xmtq2 sq2 vbn vss vss sg13_lv_nmos w=36u l=1u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u

.ends ppf_gm
