* ppf_bias with one gm stage and the follower

.param tramp=1u
vbias vddb 0 dc {vdd} pwl(0 0 {tramp} {vdd} {tramp+20u} {vdd} {tramp+20.002u} {vdd+0.05})
vstage vdds 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vfollower vddf 0 dc {vdd} pwl(0 0 {tramp} {vdd})

xb vddb 0 vbn vcm ppf_bias
xg vdds 0 vbn vdds 0 0 0 vdds gate gate gate gate dip dqp din dqn ppf_gm  ; boost at code 4, first band
xf vddf 0 vbn dip dqp din dqn outip outqp outin outqn ppf_follower

* GATE BIAS
* The gates take vcm through 100 kohm, so vcm carries no DC load, and vshift moves their common mode.
rgate vcm gatebias 100k
vshift gate gatebias dc 0
iload vcm 0 dc 0

* LOOP KICKS
* 1 uA steps into the core's diode node and out of the tail reference's summing node, for the step
* responses of the two loops.
ikickcore 0 xb.vn dc 0 pwl(0 0 26u 0 26.002u 1u)
ikicktail xb.sref 0 dc 0 pwl(0 0 32u 0 32.002u 1u)

* LOADS
* Three more stages hang on vbn in the macro, so their twelve tail gates (about 0.5 pF each) are added here.
cvbn vbn 0 6p
clip outip 0 1p
clin outin 0 1p
clqp outqp 0 1p
clqn outqn 0 1p

.option method=gear reltol=1e-4

.control
set num_threads=1

* OPERATING POINT
* Extracted devices are renumbered, so currents come from each block's own supply and from R_B's
* drop: the stage's supply carries its four tails and the follower's its four sinks, and the core
* current times R_B is v(xb.sb).
op
let tail_ua = -1e6*i(vstage)/4
let core_rb_mv = 1e3*v(xb.sb)
let sink_ua = -1e6*i(vfollower)/4
let bias_ua = -1e6*i(vbias)
let vbn_v = v(vbn)
let vcm_v = v(vcm)
let stage_cm = (v(dip) + v(din) + v(dqp) + v(dqn))/4
let vcm_error_mv = 1000*(v(vcm) - stage_cm)
let vdd_drop_mv = 1000*(v(vdds) - stage_cm)
let ref_drain_error_mv = 1000*(v(xb.sref) - v(xb.sr1))
print tail_ua core_rb_mv sink_ua bias_ua vbn_v vcm_v vcm_error_mv vdd_drop_mv ref_drain_error_mv
set tail_op = $&tail_ua

* TAILS WITH THE INPUTS 50 MV LOW
* A tail near the edge of saturation loses current once its drain falls, so this watches the
* headroom that only the schematic's Vds - Vdsat gives.
alter vshift dc=-0.05
op
let tail_low_cm_ua = -1e6*i(vstage)/4
let tail_low_cm_pct = 100*(tail_low_cm_ua/$tail_op - 1)
print tail_low_cm_ua tail_low_cm_pct
alter vshift dc=0

* VCM UNDER 1 UA LOAD
alter iload dc=1u
op
let vcm_error_1ua_mv = 1000*(v(vcm) - (v(dip) + v(din) + v(dqp) + v(dqn))/4)
print vcm_error_1ua_mv
alter iload dc=0

* SUPPLY DEPENDENCE
let vdd_nominal_v = v(vddb)
set vdd_nominal = $&vdd_nominal_v
alter vbias dc=1.08
alter vstage dc=1.08
alter vfollower dc=1.08
op
let core_low_mv = 1e3*v(xb.sb)
let tail_low_ua = -1e6*i(vstage)/4
set core_low = $&core_low_mv
set tail_low = $&tail_low_ua
alter vbias dc=1.32
alter vstage dc=1.32
alter vfollower dc=1.32
op
let core_high_mv = 1e3*v(xb.sb)
let tail_high_ua = -1e6*i(vstage)/4
* A core that did not start reads near zero, and its percentage would mean nothing.
if $core_low lt 10 or $tail_low lt 1
  echo bias core or tail off at 1.08 V
  quit 1
end
let core_supply_pct = 100*abs(core_high_mv/$core_low - 1)
let tail_supply_pct = 100*abs(tail_high_ua/$tail_low - 1)
print core_supply_pct tail_supply_pct
alter vbias dc=$vdd_nominal
alter vstage dc=$vdd_nominal
alter vfollower dc=$vdd_nominal

* START-UP, 1 US RAMP, SUPPLY STEP AND LOOP KICKS
save xb.sb i(vbias) i(vstage) v(vbn) v(vcm)
tran 5n 40u uic
let core = v(xb.sb)
meas tran core_settled find core at=20u
meas tran bias_idd_mean avg i(vbias) from=19u to=20u
let target = 0.95*core_settled
meas tran core_rise when core=target cross=last
* Settling is counted from the end of the ramp, and a core that settles during the ramp reads 0.
let startup_1us_us = 1e6*(core_rise - 1e-6)
if startup_1us_us lt 0
  let startup_1us_us = 0
end
let core_1us_mv = 1e3*core_settled

* The tail reference loop starts after the core, so its own start is timed to 95 % of its operating point.
let tail = -i(vstage)/4
let tail_target = 0.95e-6*$tail_op
meas tran tail_rise when tail=tail_target rise=1
let tail_startup_us = 1e6*(tail_rise - 1e-6)
if tail_startup_us lt 0
  let tail_startup_us = 0
end
let bias_idd_ua = -1e6*bias_idd_mean
meas tran core_before_step find core at=21u
meas tran core_after_step find core at=25.9u
let core_step_pct = 100*(core_after_step - core_before_step)/core_before_step

* Each overshoot is taken beyond the final value, in the direction of the step.
meas tran kick_before find core at=25.9u
meas tran kick_high max core from=26u to=31.9u
meas tran kick_low min core from=26u to=31.9u
meas tran kick_final find core at=31.9u
let core_kick_overshoot_pct = 100*(kick_high - kick_final)/abs(kick_final - kick_before)
if kick_final lt kick_before
  let core_kick_overshoot_pct = 100*(kick_final - kick_low)/abs(kick_final - kick_before)
end

* The tail kick takes 1 uA from I_ref, so the loop lowers the tails by about 5 %.
meas tran tail_before find tail at=31.9u
meas tran tail_high max tail from=32u to=40u
meas tran tail_low min tail from=32u to=40u
meas tran tail_final find tail at=40u
let tail_kick_overshoot_pct = 100*(tail_high - tail_final)/abs(tail_final - tail_before)
if tail_final lt tail_before
  let tail_kick_overshoot_pct = 100*(tail_final - tail_low)/abs(tail_final - tail_before)
end
let tail_kick_pct = 100*(tail_final - tail_before)/tail_before
print core_1us_mv startup_1us_us tail_startup_us bias_idd_ua core_step_pct core_kick_overshoot_pct tail_kick_pct tail_kick_overshoot_pct

* START-UP, 1 MS RAMP
alterparam tramp=1m
reset
save xb.sb i(vbias)
tran 100n 1.02m uic
let core = v(xb.sb)
meas tran core_slow find core at=1.019m
let target = 0.95*core_slow
meas tran core_rise_slow when core=target cross=last
let core_1ms_mv = 1e3*core_slow
let startup_1ms_us = 1e6*(core_rise_slow - 1e-3)
if startup_1ms_us lt 0
  let startup_1ms_us = 0
end
print core_1ms_mv startup_1ms_us
.endc

.end
