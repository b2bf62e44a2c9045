patpoly control pins left open
.include ../cells/patpoly.spice
.include ../build/route_loads.spice

vsupply vdd 0 dc 0 pwl(0 0 1u {vdd})

* OPEN MACRO
xdut vdd 0 inip inin inqp inqn outip outin outqp outqn trim2 trim1 trim0 vcm band bandn patpoly
* route loads from the macro's extraction, the internal nets reached by ngspice's hierarchical names
xroutes 0 inip inin inqp inqn outip outin outqp outqn trim2 trim1 trim0 vcm band bandn
+ xdut.g1ip xdut.g1qp xdut.g1in xdut.g1qn xdut.d1ip xdut.d1qp xdut.d1in xdut.d1qn
+ xdut.g2ip xdut.g2qp xdut.g2in xdut.g2qn xdut.d2ip xdut.d2qp xdut.d2in xdut.d2qn
+ xdut.g3ip xdut.g3qp xdut.g3in xdut.g3qn xdut.d3ip xdut.d3qp xdut.d3in xdut.d3qn
+ xdut.g4ip xdut.g4qp xdut.g4in xdut.g4qn xdut.vbn
+ xdut.d4ip xdut.d4qp xdut.d4in xdut.d4qn
+ patpoly_routes

* mixer, 800 ohm a leg, common mode at vcm
ecm mixer 0 vcm 0 1
rmixerip mixer inip 800
rmixerqp mixer inqp 800
rmixerin mixer inin 800
rmixerqn mixer inqn 800

* output loads
cloadip outip 0 1p
cloadqp outqp 0 1p
cloadin outin 0 1p
cloadqn outqn 0 1p

* PULLS AGAINST A DRIVER
* A second macro has every control pin held at the rail opposite its pull, so each driver carries
* the pull and every gate on its pin (array, boost and band switches).
vhard2 hard2 0 0
vhard1 vdd hard1 0
vhard0 vdd hard0 0
vhardb vdd hardb 0
vhardbn hardbn 0 0
xhard vdd 0 hinip hinin hinqp hinqn houtip houtin houtqp houtqn hard2 hard1 hard0 hvcm hardb hardbn patpoly
xhardroutes 0 hinip hinin hinqp hinqn houtip houtin houtqp houtqn hard2 hard1 hard0 hvcm hardb hardbn
+ xhard.g1ip xhard.g1qp xhard.g1in xhard.g1qn xhard.d1ip xhard.d1qp xhard.d1in xhard.d1qn
+ xhard.g2ip xhard.g2qp xhard.g2in xhard.g2qn xhard.d2ip xhard.d2qp xhard.d2in xhard.d2qn
+ xhard.g3ip xhard.g3qp xhard.g3in xhard.g3qn xhard.d3ip xhard.d3qp xhard.d3in xhard.d3qn
+ xhard.g4ip xhard.g4qp xhard.g4in xhard.g4qn xhard.vbn
+ xhard.d4ip xhard.d4qp xhard.d4in xhard.d4qn
+ patpoly_routes
ehcm hmixer 0 hvcm 0 1
rhmixerip hmixer hinip 800
rhmixerqp hmixer hinqp 800
rhmixerin hmixer hinin 800
rhmixerqn hmixer hinqn 800
chloadip houtip 0 1p
chloadqp houtqp 0 1p
chloadin houtin 0 1p
chloadqn houtqn 0 1p

.control
set num_threads=1
save vdd trim2 trim1 trim0 band bandn vhard2#branch vhard1#branch vhard0#branch vhardb#branch vhardbn#branch
tran 10n 8u
let last = length(time) - 1

* OPEN PINS
let supply = v(vdd)[last]
let trim2_fraction = v(trim2)[last]/supply
let trim1_fraction = v(trim1)[last]/supply
let trim0_fraction = v(trim0)[last]/supply
let band_fraction = v(band)[last]/supply
let bandn_fraction = v(bandn)[last]/supply
let trim2_error_pct = 100*abs(1 - trim2_fraction)
let trim1_error_pct = 100*abs(trim1_fraction)
let trim0_error_pct = 100*abs(trim0_fraction)
let band_error_pct = 100*abs(band_fraction)
let bandn_error_pct = 100*abs(1 - bandn_fraction)
let code = 4*(trim2_fraction gt 0.5) + 2*(trim1_fraction gt 0.5) + (trim0_fraction gt 0.5)
let band_read = 1 + (band_fraction gt 0.5)
let bands_agree = (band_fraction gt 0.5) ne (bandn_fraction gt 0.5)
print trim2_fraction trim1_fraction trim0_fraction band_fraction bandn_fraction
print trim2_error_pct trim1_error_pct trim0_error_pct band_error_pct bandn_error_pct
print code band_read bands_agree

* DRIVEN PINS
let trim2_pull_ua = 1e6*i(vhard2)[last]
let trim1_pull_ua = 1e6*i(vhard1)[last]
let trim0_pull_ua = 1e6*i(vhard0)[last]
let band_pull_ua = 1e6*i(vhardb)[last]
let bandn_pull_ua = 1e6*i(vhardbn)[last]
print trim2_pull_ua trim1_pull_ua trim0_pull_ua band_pull_ua bandn_pull_ua
.endc
.end
