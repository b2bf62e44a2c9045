ppf_array network 1 sequence response

.param vcm={vdd-0.2}
.param seq=1

vdd vdd 0 {vdd}

* TRIM CODE 4
vt2 t2 0 {vdd}
vt1 t1 0 0
vt0 t0 0 0
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

* QUADRATURE DRIVE
* seq=1 lets Q lag I (wanted sequence), seq=-1 lets Q lead I (image sequence).
vip in1ip 0 dc {vcm} ac 1 0
vqp in1qp 0 dc {vcm} ac 1 {-90*seq}
vin in1in 0 dc {vcm} ac 1 180
vqn in1qn 0 dc {vcm} ac 1 {90*seq}
vhold hold 0 dc {vcm}

xdut vdd 0 trim2 trim1 trim0 0 vdd
+ in1ip in1qp in1in in1qn out1ip out1qp out1in out1qn
+ hold hold hold hold out2ip out2qp out2in out2qn
+ hold hold hold hold out3ip out3qp out3in out3qn
+ hold hold hold hold out4ip out4qp out4in out4qn
+ ppf_array

.control
set num_threads=1

* Results live in the constants plot, whose entries stay at -1 unless their run succeeds:
* notch, image at twice the notch, wanted at twice the notch, wanted at 30 MHz.
let found = vector(4)*0 - 1

* NOTCH UNDER IMAGE DRIVE
* The image output over its input is (1 - x)/(1 + jx), whose real part crosses zero at the
* notch. Both drives have a sequence amplitude of 2.
alterparam seq = -1
reset
destroy all
ac lin 1101 5meg 60meg
let image_real = real((v(out1ip) - v(out1in) - j(v(out1qp) - v(out1qn)))/4)
let notch = -1
meas ac notch when image_real=0
let found[0] = notch
let twice = 2*notch
set twice = "$&twice"

destroy all
ac lin 1 $twice $twice
let found[1] = abs((v(out1ip) - v(out1in) - j(v(out1qp) - v(out1qn)))/4)

* WANTED DRIVE
alterparam seq = 1
reset
destroy all
ac lin 1 $twice $twice
let found[2] = abs((v(out1ip) - v(out1in) + j(v(out1qp) - v(out1qn)))/4)
destroy all
ac lin 1 30meg 30meg
let found[3] = abs((v(out1ip) - v(out1in) + j(v(out1qp) - v(out1qn)))/4)
setplot const

* FIGURES
if vecmin(found) > 0
  let net1_notch_mhz = 1e-6*found[0]
  let net1_ratio_2f = found[2]/found[1]
  let net1_wanted_30m_db = db(found[3])
  print net1_notch_mhz net1_ratio_2f net1_wanted_30m_db
else
  echo network 1 run failed so no figures
end
.endc

.end
