* Route loads whose d2in line puts the capacitor on d2qn.
.subckt patpoly_routes vss inip inin inqp inqn outip outin outqp outqn trim2 trim1 trim0 vcm band bandn
+ g1ip g1qp g1in g1qn d1ip d1qp d1in d1qn g2ip g2qp g2in g2qn
+ d2ip d2qp d2in d2qn g3ip g3qp g3in g3qn d3ip d3qp d3in d3qn
+ g4ip g4qp g4in g4qn vbn d4ip d4qp d4in d4qn
croute_inip inip vss 5.25e-15
croute_inin inin vss 5.5e-15
croute_inqp inqp vss 5.75e-15
croute_inqn inqn vss 6e-15
croute_outip outip vss 6.25e-15
croute_outin outin vss 6.5e-15
croute_outqp outqp vss 6.75e-15
croute_outqn outqn vss 0
croute_trim2 trim2 vss 7.25e-15
croute_trim1 trim1 vss 7.5e-15
croute_trim0 trim0 vss 7.75e-15
croute_vcm vcm vss 8e-15
croute_band band vss 8.25e-15
croute_bandn bandn vss 8.5e-15
croute_g1ip g1ip vss 8.75e-15
croute_g1qp g1qp vss 9e-15
croute_g1in g1in vss 9.25e-15
croute_g1qn g1qn vss 9.5e-15
croute_d1ip d1ip vss 9.75e-15
croute_d1qp d1qp vss 1e-14
croute_d1in d1in vss 1.025e-14
croute_d1qn d1qn vss 1.05e-14
croute_g2ip g2ip vss 1.075e-14
croute_g2qp g2qp vss 1.1e-14
croute_g2in g2in vss 1.125e-14
croute_g2qn g2qn vss 1.15e-14
croute_d2ip d2ip vss 1.175e-14
croute_d2qp d2qp vss 1.2e-14
croute_d2in d2qn vss 1.225e-14
croute_d2qn d2qn vss 1.25e-14
croute_g3ip g3ip vss 1.275e-14
croute_g3qp g3qp vss 1.3e-14
croute_g3in g3in vss 1.325e-14
croute_g3qn g3qn vss 1.35e-14
croute_d3ip d3ip vss 1.375e-14
croute_d3qp d3qp vss 1.4e-14
croute_d3in d3in vss 1.425e-14
croute_d3qn d3qn vss 1.45e-14
croute_g4ip g4ip vss 1.475e-14
croute_g4qp g4qp vss 1.5e-14
croute_g4in g4in vss 1.525e-14
croute_g4qn g4qn vss 1.55e-14
croute_vbn vbn vss 1.575e-14
croute_d4ip d4ip vss 1.6e-14
croute_d4qp d4qp vss 1.625e-14
croute_d4in d4in vss 1.65e-14
croute_d4qn d4qn vss 1.675e-14
.ends patpoly_routes
