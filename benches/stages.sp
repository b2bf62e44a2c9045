* patpoly per-stage wanted gain at 20, 30 and 40 MHz, each pair loaded by the real next network
.include receiver.sp

vsupply vdd 0 dc {vdd}

.control
set num_threads=1
ac lin 3 20e6 40e6
let w_pins = (v(inip) - v(inin) + j(v(inqp) - v(inqn))) / 2
let w_g1 = (v(xdut.g1ip) - v(xdut.g1in) + j(v(xdut.g1qp) - v(xdut.g1qn))) / 2
let w_d1 = (v(xdut.d1ip) - v(xdut.d1in) + j(v(xdut.d1qp) - v(xdut.d1qn))) / 2
let w_g2 = (v(xdut.g2ip) - v(xdut.g2in) + j(v(xdut.g2qp) - v(xdut.g2qn))) / 2
let w_d2 = (v(xdut.d2ip) - v(xdut.d2in) + j(v(xdut.d2qp) - v(xdut.d2qn))) / 2
let w_g3 = (v(xdut.g3ip) - v(xdut.g3in) + j(v(xdut.g3qp) - v(xdut.g3qn))) / 2
let w_d3 = (v(xdut.d3ip) - v(xdut.d3in) + j(v(xdut.d3qp) - v(xdut.d3qn))) / 2
let w_g4 = (v(xdut.g4ip) - v(xdut.g4in) + j(v(xdut.g4qp) - v(xdut.g4qn))) / 2
let w_d4 = (v(xdut.d4ip) - v(xdut.d4in) + j(v(xdut.d4qp) - v(xdut.d4qn))) / 2
let w_out = (v(outip) - v(outin) + j(v(outqp) - v(outqn))) / 2

* GAINS AT 20, 30 AND 40 MHZ
let network1 = db(w_g1 / w_pins)
let pair1 = db(w_d1 / w_g1)
let network2 = db(w_g2 / w_d1)
let pair2 = db(w_d2 / w_g2)
let network3 = db(w_g3 / w_d2)
let pair3 = db(w_d3 / w_g3)
let network4 = db(w_g4 / w_d3)
let pair4 = db(w_d4 / w_g4)
let follower = db(w_out / w_d4)
let total = db(w_out / w_pins)

let network1_db = network1[1]
let pair1_db = pair1[1]
let network2_db = network2[1]
let pair2_db = pair2[1]
let network3_db = network3[1]
let pair3_db = pair3[1]
let network4_db = network4[1]
let pair4_db = pair4[1]
let follower_db = follower[1]
let total_db = total[1]
print network1_db pair1_db network2_db pair2_db network3_db pair3_db network4_db pair4_db follower_db total_db

* TILT, 20 MHZ GAIN MINUS 40 MHZ GAIN
let network1_tilt_db = network1[0] - network1[2]
let pair1_tilt_db = pair1[0] - pair1[2]
let network2_tilt_db = network2[0] - network2[2]
let pair2_tilt_db = pair2[0] - pair2[2]
let network3_tilt_db = network3[0] - network3[2]
let pair3_tilt_db = pair3[0] - pair3[2]
let network4_tilt_db = network4[0] - network4[2]
let pair4_tilt_db = pair4[0] - pair4[2]
let follower_tilt_db = follower[0] - follower[2]
let total_tilt_db = total[0] - total[2]
print network1_tilt_db pair1_tilt_db network2_tilt_db pair2_tilt_db network3_tilt_db pair3_tilt_db network4_tilt_db pair4_tilt_db follower_tilt_db total_tilt_db
.endc
.end
