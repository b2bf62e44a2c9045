.subckt ppf_follower vdd vss vbn inip inqp inin inqn outip outqp outin outqn

* FOLLOWERS
xmfip vdd inip outip vss sg13_lv_nmos w=20u l=0.25u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  ; short L keeps Cgs low on the 2 kohm loads
xmfin vdd inin outin vss sg13_lv_nmos w=20u l=0.25u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmfqp vdd inqp outqp vss sg13_lv_nmos w=20u l=0.25u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmfqn vdd inqn outqn vss sg13_lv_nmos w=20u l=0.25u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* SINKS
xmsip outip vbn vss vss sg13_lv_nmos w=34u l=1u ng=4 as=9.01p ad=6.46p ps=53.12u pd=35.52u  ; 80 uA, tail device a little narrower
xmsin outin vbn vss vss sg13_lv_nmos w=34u l=1u ng=4 as=9.01p ad=6.46p ps=53.12u pd=35.52u
xmsqp outqp vbn vss vss sg13_lv_nmos w=34u l=1u ng=4 as=9.01p ad=6.46p ps=53.12u pd=35.52u
xmsqn outqn vbn vss vss sg13_lv_nmos w=34u l=1u ng=4 as=9.01p ad=6.46p ps=53.12u pd=35.52u

.ends ppf_follower
