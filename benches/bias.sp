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
op
let tail_ua = 1e6*@n.xg.xmti1.nsg13_lv_nmos[ids]
let core_ua = 1e6*@n.xb.xm1.nsg13_lv_nmos[ids]
let ref_ua = 1e6*@n.xb.xmr.nsg13_lv_nmos[ids]
let sink_ua = 1e6*@n.xf.xmsip.nsg13_lv_nmos[ids]
let vbn_v = v(vbn)
let vcm_v = v(vcm)
let stage_cm = (v(dip) + v(din) + v(dqp) + v(dqn))/4
let vcm_error_mv = 1000*(v(vcm) - stage_cm)
let vdd_drop_mv = 1000*(v(vdds) - stage_cm)
let ref_drain_error_mv = 1000*(v(xb.sref) - v(xb.sr1))
let startup_off_na = 1e9*@n.xb.xms3.nsg13_lv_nmos[ids]
print tail_ua core_ua ref_ua sink_ua vbn_v vcm_v vcm_error_mv vdd_drop_mv ref_drain_error_mv startup_off_na
set tail_op = $&tail_ua

* HEADROOM, INPUTS AT VCM AND 50 MV BELOW
* Diode-connected devices are saturated by construction and the start-up devices are switches, so
* neither is listed.
* Each op makes a new plot, so the running minimum is kept in a variable.
set floor = 1000
foreach shift 0 -0.05
  alter vshift dc=$shift
  op
  let lowest = 1e3
  foreach device xg.xmi1 xg.xmi2 xg.xmq1 xg.xmq2 xg.xmti1 xg.xmti2 xg.xmtq1 xg.xmtq2 xf.xmfip xf.xmfin xf.xmfqp xf.xmfqn
    let margin = 1e3 * @n.{$device}.nsg13_lv_nmos[vsat]
    if margin < lowest
      let lowest = margin
    end
  end
  foreach device xf.xmsip xf.xmsin xf.xmsqp xf.xmsqn xb.xm2 xb.xmc2 xb.xmr xb.xmlb xb.xmon xb.xmp1 xb.xmp2 xb.xmt1 xb.xmt2
    let margin = 1e3 * @n.{$device}.nsg13_lv_nmos[vsat]
    if margin < lowest
      let lowest = margin
    end
  end
  foreach device xb.xm3 xb.xm5 xb.xm6 xb.xmot xb.xmoa xb.xmob xb.xmpu
    let margin = 1e3 * @n.{$device}.nsg13_lv_pmos[vsat]
    if margin < lowest
      let lowest = margin
    end
  end
  if lowest < $floor
    set floor = $&lowest
  end
end
let headroom_min_mv = $floor
let tail_low_cm_ua = 1e6*@n.xg.xmti1.nsg13_lv_nmos[ids]
print headroom_min_mv tail_low_cm_ua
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
let core_low_ua = 1e6*@n.xb.xm1.nsg13_lv_nmos[ids]
let tail_low_ua = 1e6*@n.xg.xmti1.nsg13_lv_nmos[ids]
set core_low = $&core_low_ua
set tail_low = $&tail_low_ua
alter vbias dc=1.32
alter vstage dc=1.32
alter vfollower dc=1.32
op
let core_high_ua = 1e6*@n.xb.xm1.nsg13_lv_nmos[ids]
let tail_high_ua = 1e6*@n.xg.xmti1.nsg13_lv_nmos[ids]
* A core that did not start reads near zero, and its percentage would mean nothing.
if $core_low lt 1 or $tail_low lt 1
  echo bias core or tail below 1 uA at 1.08 V
  quit 1
end
let core_supply_pct = 100*abs(core_high_ua/$core_low - 1)
let tail_supply_pct = 100*abs(tail_high_ua/$tail_low - 1)
print core_supply_pct tail_supply_pct
alter vbias dc=$vdd_nominal
alter vstage dc=$vdd_nominal
alter vfollower dc=$vdd_nominal

* START-UP, 1 US RAMP, SUPPLY STEP AND LOOP KICKS
save @n.xb.xm1.nsg13_lv_nmos[ids] @n.xb.xm2.nsg13_lv_nmos[ids] @n.xg.xmti1.nsg13_lv_nmos[ids] i(vbias) v(vbn) v(vcm)
tran 5n 40u uic
let core = @n.xb.xm1.nsg13_lv_nmos[ids]
meas tran core_settled find core at=20u
meas tran bias_idd_mean avg i(vbias) from=19u to=20u
let target = 0.95*core_settled
meas tran core_rise when core=target cross=last
* Settling is counted from the end of the ramp, and a core that settles during the ramp reads 0.
let startup_1us_us = 1e6*(core_rise - 1e-6)
if startup_1us_us lt 0
  let startup_1us_us = 0
end
let core_1us_ua = 1e6*core_settled

* The tail reference loop starts after the core, so its own start is timed to 95 % of its operating point.
let tail = @n.xg.xmti1.nsg13_lv_nmos[ids]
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
let core_m2 = @n.xb.xm2.nsg13_lv_nmos[ids]
meas tran m2_before find core_m2 at=25.9u
meas tran m2_high max core_m2 from=26u to=31.9u
meas tran m2_low min core_m2 from=26u to=31.9u
meas tran m2_final find core_m2 at=31.9u
let core_kick_overshoot_pct = 100*(m2_high - m2_final)/abs(m2_final - m2_before)
if m2_final lt m2_before
  let core_kick_overshoot_pct = 100*(m2_final - m2_low)/abs(m2_final - m2_before)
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
print core_1us_ua startup_1us_us tail_startup_us bias_idd_ua core_step_pct core_kick_overshoot_pct tail_kick_pct tail_kick_overshoot_pct

* START-UP, 1 MS RAMP
alterparam tramp=1m
reset
save @n.xb.xm1.nsg13_lv_nmos[ids] i(vbias)
tran 100n 1.02m uic
let core = @n.xb.xm1.nsg13_lv_nmos[ids]
meas tran core_slow find core at=1.019m
let target = 0.95*core_slow
meas tran core_rise_slow when core=target cross=last
let core_1ms_ua = 1e6*core_slow
let startup_1ms_us = 1e6*(core_rise_slow - 1e-3)
if startup_1ms_us lt 0
  let startup_1ms_us = 0
end
print core_1ms_ua startup_1ms_us
.endc

.end
