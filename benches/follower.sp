* ppf_follower driven from the loaded fourth stage

vdd vdd 0 {vdd}
vfollower vddf 0 {vdd}
xbias vdd 0 vbn vcm ppf_bias
xdut vddf 0 vbn inip inqp inin inqn outip outqp outin outqn ppf_follower

* STAGE SOURCE
* The fourth stage is modelled as its output common mode (vcm) behind its loaded 1.3 kohm.
vsip srcip vcm dc 0 ac 0.5 0
vsin srcin vcm dc 0 ac 0.5 180
vsqp srcqp vcm dc 0 ac 0.5 -90
vsqn srcqn vcm dc 0 ac 0.5 90
rsip srcip inip 1.3k
rsin srcin inin 1.3k
rsqp srcqp inqp 1.3k
rsqn srcqn inqn 1.3k

* LOADS
clip outip 0 1p
clin outin 0 1p
clqp outqp 0 1p
clqn outqn 0 1p

.option method=gear reltol=1e-4

.control
set num_threads=1
op
* The follower's own supply carries its four sinks, since extracted devices are renumbered.
let sink_ua = -1e6*i(vfollower)/4
let follower_vgs_mv = 1000*(v(inip) - v(outip))
let output_cm = v(outip)
print sink_ua follower_vgs_mv output_cm

ac dec 40 100k 10g
let gain_i = db(v(outip) - v(outin))
let gain_q = db(v(outqp) - v(outqn))
meas ac gain_i_30m find gain_i at=30e6
meas ac gain_q_30m find gain_q at=30e6
let follower_gain_30m_db = gain_i_30m
let follower_gain_q_30m_db = gain_q_30m
meas ac gain_dc_db find gain_i at=100e3
let gain_edge = gain_dc_db - 3
meas ac bandwidth_hz when gain_i=gain_edge fall=1
let follower_bw_mhz = bandwidth_hz/1e6
let follower_iq_mismatch_db = follower_gain_30m_db - follower_gain_q_30m_db
let input_current = (v(srcip) - v(inip))/1.3e3
let cin = imag(input_current/v(inip))/(2*pi*frequency)
meas ac input_capacitance find cin at=30e6
let follower_cin_ff = input_capacitance*1e15
print follower_gain_30m_db follower_gain_q_30m_db follower_bw_mhz follower_iq_mismatch_db follower_cin_ff
.endc

.end
