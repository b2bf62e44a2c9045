* ppf_follower into 1 pF from 1.3 kohm sources, with its own sink bias

vdd vdd 0 {vdd}
xdut vdd 0 vbn inip inqp inin inqn outip outqp outin outqn ppf_follower

* SINK BIAS
* 20 uA into a quarter-width sink, so each 34 um sink carries about 80 uA.
ibias vdd vbn 20u
xmbias vbn vbn 0 0 sg13_lv_nmos w=8.5u l=1u ng=1 as=2.89p ad=2.89p ps=17.68u pd=17.68u

* STAGE SOURCE
vcm vcm 0 {vdd-0.19}
vsip srcip vcm dc 0 ac 0.5 0
vsqp srcqp vcm dc 0 ac 0.5 90
vsin srcin vcm dc 0 ac 0.5 180
vsqn srcqn vcm dc 0 ac 0.5 270
rsip srcip inip 1.3k
rsqp srcqp inqp 1.3k
rsin srcin inin 1.3k
rsqn srcqn inqn 1.3k

* LOADS
clip outip 0 1p
clqp outqp 0 1p
clin outin 0 1p
clqn outqn 0 1p

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(srcip) v(srcqp) v(srcin) v(srcqn) v(outip) v(outqp) v(outin) v(outqn)
ac dec 40 100k 10g
let gain_i = db((v(outip) - v(outin))/(v(srcip) - v(srcin)))
let gain_q = db((v(outqp) - v(outqn))/(v(srcqp) - v(srcqn)))
meas ac gain_i_30m find gain_i at=30e6
meas ac gain_i_60m find gain_i at=60e6
meas ac gain_q_60m find gain_q at=60e6
meas ac gain_low find gain_i at=100e3
let gain_edge = gain_low - 3
meas ac bandwidth_hz when gain_i=gain_edge fall=1
let follower_gain_30m_db = gain_i_30m
let follower_gain_60m_db = gain_i_60m
let follower_bw_mhz = bandwidth_hz/1e6
let follower_iq_mismatch_db = gain_i_60m - gain_q_60m
print follower_gain_30m_db follower_gain_60m_db follower_bw_mhz follower_iq_mismatch_db
.endc

.end
