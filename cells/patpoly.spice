.subckt patpoly vdd vss inip inin inqp inqn outip outin outqp outqn trim2 trim1 trim0 vcm band bandn

* NETWORKS AND TRIM BANKS
xarray vdd vss trim2 trim1 trim0 band bandn
+ inip inqp inin inqn g1ip g1qp g1in g1qn
+ d1ip d1qp d1in d1qn g2ip g2qp g2in g2qn
+ d2ip d2qp d2in d2qn g3ip g3qp g3in g3qn
+ d3ip d3qp d3in d3qn g4ip g4qp g4in g4qn
+ ppf_array

* GAIN STAGES
xgm1 vdd vss vbn trim2 trim1 trim0 band bandn g1ip g1qp g1in g1qn d1ip d1qp d1in d1qn ppf_gm
xgm2 vdd vss vbn trim2 trim1 trim0 band bandn g2ip g2qp g2in g2qn d2ip d2qp d2in d2qn ppf_gm
xgm3 vdd vss vbn trim2 trim1 trim0 band bandn g3ip g3qp g3in g3qn d3ip d3qp d3in d3qn ppf_gm
xgm4 vdd vss vbn trim2 trim1 trim0 band bandn g4ip g4qp g4in g4qn d4ip d4qp d4in d4qn ppf_gm

* OUTPUT FOLLOWERS
xfollower vdd vss vbn d4ip d4qp d4in d4qn outip outqp outin outqn ppf_follower

* BIAS
xbias vdd vss vbn vcm ppf_bias

* WIRE LOAD ESTIMATE
* Routes from the floorplan (array tiles in a row, each gm stage under its tile, follower and bias at
* the right) at about 0.2 fF/um for Metal2 between neighbours. Equal on the four phases.
cwinip inip vss 8f  ; 40 um, pin to stage 1 tile
cwinqp inqp vss 8f
cwinin inin vss 8f
cwinqn inqn vss 8f
cwg1ip g1ip vss 16f  ; 80 um, tile output down to its gm stage
cwg1qp g1qp vss 16f
cwg1in g1in vss 16f
cwg1qn g1qn vss 16f
cwg2ip g2ip vss 16f
cwg2qp g2qp vss 16f
cwg2in g2in vss 16f
cwg2qn g2qn vss 16f
cwg3ip g3ip vss 16f
cwg3qp g3qp vss 16f
cwg3in g3in vss 16f
cwg3qn g3qn vss 16f
cwg4ip g4ip vss 16f
cwg4qp g4qp vss 16f
cwg4in g4in vss 16f
cwg4qn g4qn vss 16f
cwd1ip d1ip vss 20f  ; 100 um, gm stage up to the next tile's input
cwd1qp d1qp vss 20f
cwd1in d1in vss 20f
cwd1qn d1qn vss 20f
cwd2ip d2ip vss 20f
cwd2qp d2qp vss 20f
cwd2in d2in vss 20f
cwd2qn d2qn vss 20f
cwd3ip d3ip vss 20f
cwd3qp d3qp vss 20f
cwd3in d3in vss 20f
cwd3qn d3qn vss 20f
cwd4ip d4ip vss 12f  ; 60 um, stage 4 to the followers
cwd4qp d4qp vss 12f
cwd4in d4in vss 12f
cwd4qn d4qn vss 12f
cwvbn vbn vss 80f  ; 400 um, along the four gm stages to the followers

.ends patpoly
