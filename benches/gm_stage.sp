ppf_gm stage I and Q balance at 30 MHz into the next network's input impedance

.param vcm={vdd-0.19}
.param rnet=6k
.param cnet=1.21p

vdd vdd 0 {vdd}

* CODE 4, FIRST BAND
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vband band 0 0
vbandn bandn 0 {vdd}

* TAIL BIAS
* The reference runs at a quarter of a tail's width, so each 36 um tail carries about 90 uA.
iref vdd vbn 22.5u
xmref vbn vbn 0 0 sg13_lv_nmos w=9u l=1u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u

* FOUR-PHASE GATE DRIVE
vgip gip 0 dc {vcm} ac 0.005 0
vgqp gqp 0 dc {vcm} ac 0.005 90
vgin gin 0 dc {vcm} ac 0.005 180
vgqn gqn 0 dc {vcm} ac 0.005 270

xdut vdd 0 vbn trim2 trim1 trim0 band bandn gip gqp gin gqn dip dqp din dqn ppf_gm

* NEXT NETWORK'S INPUT IMPEDANCE ON EACH DRAIN
rlip dip lip {rnet/2}
clip lip 0 {2*cnet}
rlqp dqp lqp {rnet/2}
clqp lqp 0 {2*cnet}
rlin din lin {rnet/2}
clin lin 0 {2*cnet}
rlqn dqn lqn {rnet/2}
clqn lqn 0 {2*cnet}

.control
set num_threads=1
ac lin 1 30meg 30meg
let gain_i = (v(dip) - v(din))/(v(gip) - v(gin))
let gain_q = (v(dqp) - v(dqn))/(v(gqp) - v(gqn))
let gain_i_db = db(gain_i)
let gain_q_db = db(gain_q)
let iq_balance_db = gain_i_db - gain_q_db
let iq_phase_deg = (180/pi)*(cph(gain_i) - cph(gain_q))
print gain_i_db gain_q_db iq_balance_db iq_phase_deg
.endc

.end
