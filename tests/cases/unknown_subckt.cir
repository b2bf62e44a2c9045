deck calling a subcircuit that is not defined
v1 in 0 dc 0 ac 1
x1 in out nosuch_cell
r1 out 0 1k
.end
