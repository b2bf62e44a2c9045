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

.ends patpoly
