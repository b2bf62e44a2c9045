* ppf_bias with one gm stage and the follower

.param tramp=1u
vbias vddb 0 dc {vdd} pwl(0 0 {tramp} {vdd} {tramp+20u} {vdd} {tramp+20.002u} {vdd+0.05})
vstage vdds 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vfollower vddf 0 dc {vdd} pwl(0 0 {tramp} {vdd})

xb vddb 0 vbn vcm ppf_bias
xg vdds 0 vbn gate gate gate gate dip dqp din dqn ppf_gm
xf vddf 0 vbn dip dqp din dqn outip outqp outin outqn ppf_follower

* GATE BIAS
* The gates take vcm through 100 kohm, so vcm carries no DC load, and vshift moves their common mode.
rgate vcm gatebias 100k
vshift gate gatebias dc 0
iload vcm 0 dc 0

* LOADS
* Three more stages hang on vbn in the macro, so their tail gates are added here.
cvbn vbn 0 3p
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
let sink_ua = 1e6*@n.xf.xmsip.nsg13_lv_nmos[ids]
let vbn_v = v(vbn)
let vcm_v = v(vcm)
let stage_cm = (v(dip) + v(din) + v(dqp) + v(dqn))/4
let vcm_error_mv = 1000*(v(vcm) - stage_cm)
let vdd_drop_mv = 1000*(v(vdds) - stage_cm)
let startup_off_na = 1e9*@n.xb.xms3.nsg13_lv_nmos[ids]
print tail_ua core_ua sink_ua vbn_v vcm_v vcm_error_mv vdd_drop_mv startup_off_na
let headroom_pair_i1_mv = 1000*@n.xg.xmi1.nsg13_lv_nmos[vsat]
let headroom_pair_i2_mv = 1000*@n.xg.xmi2.nsg13_lv_nmos[vsat]
let headroom_pair_q1_mv = 1000*@n.xg.xmq1.nsg13_lv_nmos[vsat]
let headroom_pair_q2_mv = 1000*@n.xg.xmq2.nsg13_lv_nmos[vsat]
let headroom_tail_i1_mv = 1000*@n.xg.xmti1.nsg13_lv_nmos[vsat]
let headroom_tail_i2_mv = 1000*@n.xg.xmti2.nsg13_lv_nmos[vsat]
let headroom_tail_q1_mv = 1000*@n.xg.xmtq1.nsg13_lv_nmos[vsat]
let headroom_tail_q2_mv = 1000*@n.xg.xmtq2.nsg13_lv_nmos[vsat]
let headroom_follower_ip_mv = 1000*@n.xf.xmfip.nsg13_lv_nmos[vsat]
let headroom_follower_in_mv = 1000*@n.xf.xmfin.nsg13_lv_nmos[vsat]
let headroom_follower_qp_mv = 1000*@n.xf.xmfqp.nsg13_lv_nmos[vsat]
let headroom_follower_qn_mv = 1000*@n.xf.xmfqn.nsg13_lv_nmos[vsat]
let headroom_sink_ip_mv = 1000*@n.xf.xmsip.nsg13_lv_nmos[vsat]
let headroom_sink_in_mv = 1000*@n.xf.xmsin.nsg13_lv_nmos[vsat]
let headroom_sink_qp_mv = 1000*@n.xf.xmsqp.nsg13_lv_nmos[vsat]
let headroom_sink_qn_mv = 1000*@n.xf.xmsqn.nsg13_lv_nmos[vsat]
let headroom_core_m1_mv = 1000*@n.xb.xm1.nsg13_lv_nmos[vsat]
let headroom_core_m2_mv = 1000*@n.xb.xm2.nsg13_lv_nmos[vsat]
let headroom_mirror_ref_mv = 1000*@n.xb.xmr.nsg13_lv_nmos[vsat]
let headroom_replica_pair1_mv = 1000*@n.xb.xmp1.nsg13_lv_nmos[vsat]
let headroom_replica_pair2_mv = 1000*@n.xb.xmp2.nsg13_lv_nmos[vsat]
let headroom_replica_tail1_mv = 1000*@n.xb.xmt1.nsg13_lv_nmos[vsat]
let headroom_replica_tail2_mv = 1000*@n.xb.xmt2.nsg13_lv_nmos[vsat]
let headroom_core_m3_mv = 1000*@n.xb.xm3.nsg13_lv_pmos[vsat]
let headroom_core_m4_mv = 1000*@n.xb.xm4.nsg13_lv_pmos[vsat]
let headroom_mirror_m5_mv = 1000*@n.xb.xm5.nsg13_lv_pmos[vsat]
print headroom_pair_i1_mv headroom_pair_i2_mv headroom_pair_q1_mv headroom_pair_q2_mv headroom_tail_i1_mv headroom_tail_i2_mv
print headroom_tail_q1_mv headroom_tail_q2_mv headroom_follower_ip_mv headroom_follower_in_mv headroom_follower_qp_mv headroom_follower_qn_mv
print headroom_sink_ip_mv headroom_sink_in_mv headroom_sink_qp_mv headroom_sink_qn_mv headroom_core_m1_mv headroom_core_m2_mv
print headroom_mirror_ref_mv headroom_replica_pair1_mv headroom_replica_pair2_mv headroom_replica_tail1_mv headroom_replica_tail2_mv headroom_core_m3_mv
print headroom_core_m4_mv headroom_mirror_m5_mv
* Diode-connected devices (core_m1, core_m4, mirror_ref) are saturated by construction and stay out of the minimum.
let lowest = 1e6
foreach name headroom_pair_i1_mv headroom_pair_i2_mv headroom_pair_q1_mv headroom_pair_q2_mv headroom_tail_i1_mv headroom_tail_i2_mv
  if $name lt lowest
    let lowest = $name
  end
end
foreach name headroom_tail_q1_mv headroom_tail_q2_mv headroom_follower_ip_mv headroom_follower_in_mv headroom_follower_qp_mv headroom_follower_qn_mv
  if $name lt lowest
    let lowest = $name
  end
end
foreach name headroom_sink_ip_mv headroom_sink_in_mv headroom_sink_qp_mv headroom_sink_qn_mv headroom_core_m2_mv
  if $name lt lowest
    let lowest = $name
  end
end
foreach name headroom_replica_pair1_mv headroom_replica_pair2_mv headroom_replica_tail1_mv headroom_replica_tail2_mv headroom_core_m3_mv
  if $name lt lowest
    let lowest = $name
  end
end
foreach name headroom_mirror_m5_mv
  if $name lt lowest
    let lowest = $name
  end
end
let headroom_nominal_mv = lowest
print headroom_nominal_mv
set floor_nominal = $&lowest

* INPUT COMMON MODE 50 MV BELOW VCM
alter vshift dc=-0.05
op
let headroom_pair_i1_mv = 1000*@n.xg.xmi1.nsg13_lv_nmos[vsat]
let headroom_pair_i2_mv = 1000*@n.xg.xmi2.nsg13_lv_nmos[vsat]
let headroom_pair_q1_mv = 1000*@n.xg.xmq1.nsg13_lv_nmos[vsat]
let headroom_pair_q2_mv = 1000*@n.xg.xmq2.nsg13_lv_nmos[vsat]
let headroom_tail_i1_mv = 1000*@n.xg.xmti1.nsg13_lv_nmos[vsat]
let headroom_tail_i2_mv = 1000*@n.xg.xmti2.nsg13_lv_nmos[vsat]
let headroom_tail_q1_mv = 1000*@n.xg.xmtq1.nsg13_lv_nmos[vsat]
let headroom_tail_q2_mv = 1000*@n.xg.xmtq2.nsg13_lv_nmos[vsat]
let headroom_follower_ip_mv = 1000*@n.xf.xmfip.nsg13_lv_nmos[vsat]
let headroom_follower_in_mv = 1000*@n.xf.xmfin.nsg13_lv_nmos[vsat]
let headroom_follower_qp_mv = 1000*@n.xf.xmfqp.nsg13_lv_nmos[vsat]
let headroom_follower_qn_mv = 1000*@n.xf.xmfqn.nsg13_lv_nmos[vsat]
let headroom_sink_ip_mv = 1000*@n.xf.xmsip.nsg13_lv_nmos[vsat]
let headroom_sink_in_mv = 1000*@n.xf.xmsin.nsg13_lv_nmos[vsat]
let headroom_sink_qp_mv = 1000*@n.xf.xmsqp.nsg13_lv_nmos[vsat]
let headroom_sink_qn_mv = 1000*@n.xf.xmsqn.nsg13_lv_nmos[vsat]
let headroom_core_m1_mv = 1000*@n.xb.xm1.nsg13_lv_nmos[vsat]
let headroom_core_m2_mv = 1000*@n.xb.xm2.nsg13_lv_nmos[vsat]
let headroom_mirror_ref_mv = 1000*@n.xb.xmr.nsg13_lv_nmos[vsat]
let headroom_replica_pair1_mv = 1000*@n.xb.xmp1.nsg13_lv_nmos[vsat]
let headroom_replica_pair2_mv = 1000*@n.xb.xmp2.nsg13_lv_nmos[vsat]
let headroom_replica_tail1_mv = 1000*@n.xb.xmt1.nsg13_lv_nmos[vsat]
let headroom_replica_tail2_mv = 1000*@n.xb.xmt2.nsg13_lv_nmos[vsat]
let headroom_core_m3_mv = 1000*@n.xb.xm3.nsg13_lv_pmos[vsat]
let headroom_core_m4_mv = 1000*@n.xb.xm4.nsg13_lv_pmos[vsat]
let headroom_mirror_m5_mv = 1000*@n.xb.xm5.nsg13_lv_pmos[vsat]
let lowest = 1e6
foreach name headroom_pair_i1_mv headroom_pair_i2_mv headroom_pair_q1_mv headroom_pair_q2_mv headroom_tail_i1_mv headroom_tail_i2_mv
  if $name lt lowest
    let lowest = $name
  end
end
foreach name headroom_tail_q1_mv headroom_tail_q2_mv headroom_follower_ip_mv headroom_follower_in_mv headroom_follower_qp_mv headroom_follower_qn_mv
  if $name lt lowest
    let lowest = $name
  end
end
foreach name headroom_sink_ip_mv headroom_sink_in_mv headroom_sink_qp_mv headroom_sink_qn_mv headroom_core_m2_mv
  if $name lt lowest
    let lowest = $name
  end
end
foreach name headroom_replica_pair1_mv headroom_replica_pair2_mv headroom_replica_tail1_mv headroom_replica_tail2_mv headroom_core_m3_mv
  if $name lt lowest
    let lowest = $name
  end
end
foreach name headroom_mirror_m5_mv
  if $name lt lowest
    let lowest = $name
  end
end
let headroom_low_cm_mv = lowest
let tail_low_cm_ua = 1e6*@n.xg.xmti1.nsg13_lv_nmos[ids]
let headroom_tail_low_cm_mv = headroom_tail_i1_mv
let headroom_pair_low_cm_mv = headroom_pair_i1_mv
let headroom_min_mv = lowest
if $floor_nominal lt lowest
  let headroom_min_mv = $floor_nominal
end
print headroom_low_cm_mv headroom_min_mv tail_low_cm_ua headroom_tail_low_cm_mv headroom_pair_low_cm_mv
alter vshift dc=0

* VCM UNDER 1 UA LOAD
alter iload dc=1u
op
let vcm_error_1ua_mv = 1000*(v(vcm) - (v(dip) + v(din) + v(dqp) + v(dqn))/4)
print vcm_error_1ua_mv
alter iload dc=0

* START-UP, 1 US RAMP, THEN A 50 MV SUPPLY STEP
save @n.xb.xm1.nsg13_lv_nmos[ids] i(vbias) v(vbn) v(vcm)
tran 5n 30u uic
let core = @n.xb.xm1.nsg13_lv_nmos[ids]
meas tran core_settled find core at=20u
meas tran bias_idd find i(vbias) at=20u
meas tran bias_idd_mean avg i(vbias) from=19u to=20u
let target = 0.95*core_settled
meas tran core_rise when core=target cross=last
* Settling is counted from the end of the ramp, and a core that settles during the ramp reads 0.
let startup_1us_us = 1e6*(core_rise - 1e-6)
if startup_1us_us lt 0
  let startup_1us_us = 0
end
let core_1us_ua = 1e6*core_settled
let bias_idd_ua = -1e6*bias_idd_mean
* The 2 ns supply edge couples straight into the core, so the overshoot is taken from 10 ns after it.
meas tran core_after max core from=21.012u to=30u
meas tran core_final find core at=30u
let core_step_overshoot_pct = 100*(core_after - core_final)/(core_final - core_settled)
print core_1us_ua startup_1us_us bias_idd_ua core_step_overshoot_pct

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
