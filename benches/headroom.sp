* patpoly Vds - Vdsat of every tail, sink, pair and bias device at vcm and 50 mV either side, schematic only
.include receiver.sp

vsupply vdd 0 dc {vdd}

.control
set num_threads=1
let headroom_min_mv = 1e3
foreach offset 0 -0.05 0.05
  alterparam cm_offset=$offset
  reset
  op

* pairs and tails
  foreach stage 1 2 3 4
    foreach device xmi1 xmi2 xmq1 xmq2 xmti1 xmti2 xmtq1 xmtq2
      let margin = 1e3 * @n.xdut.xgm{$stage}.{$device}.nsg13_lv_nmos[vsat]
      if margin < headroom_min_mv
        let headroom_min_mv = margin
      end
    end
  end

* followers and their sinks
  foreach device xmfip xmfqp xmfin xmfqn xmsip xmsqp xmsin xmsqn
    let margin = 1e3 * @n.xdut.xfollower.{$device}.nsg13_lv_nmos[vsat]
    if margin < headroom_min_mv
      let headroom_min_mv = margin
    end
  end

* bias core, tail reference and replica
  foreach device xm1 xm2 xmc2 xmr xmlb xmon xmp1 xmp2 xmt1 xmt2
    let margin = 1e3 * @n.xdut.xbias.{$device}.nsg13_lv_nmos[vsat]
    if margin < headroom_min_mv
      let headroom_min_mv = margin
    end
  end
  foreach device xm3 xm4 xm5 xm6 xmot xmoa xmob xmpu
    let margin = 1e3 * @n.xdut.xbias.{$device}.nsg13_lv_pmos[vsat]
    if margin < headroom_min_mv
      let headroom_min_mv = margin
    end
  end

end

print headroom_min_mv
.endc
.end
