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
cwd2in d2qn vss 20f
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
