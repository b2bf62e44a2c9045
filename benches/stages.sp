* patpoly per-stage wanted gain at 30 MHz, each pair loaded by the real next network
.include receiver.sp

vsupply vdd 0 dc {vdd}

.control
set num_threads=1
ac lin 1 30e6 30e6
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

let network1_db = db(w_g1 / w_pins)
let pair1_db = db(w_d1 / w_g1)
let network2_db = db(w_g2 / w_d1)
let pair2_db = db(w_d2 / w_g2)
let network3_db = db(w_g3 / w_d2)
let pair3_db = db(w_d3 / w_g3)
let network4_db = db(w_g4 / w_d3)
let pair4_db = db(w_d4 / w_g4)
let follower_db = db(w_out / w_d4)
let total_db = db(w_out / w_pins)
print network1_db pair1_db network2_db pair2_db network3_db pair3_db network4_db pair4_db follower_db total_db
.endc
.end
