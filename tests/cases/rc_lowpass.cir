ideal rc low-pass, corner 1 MHz
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 159.15494309189535p
.end
