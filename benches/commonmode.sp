* patpoly stage output common modes against vcm, inputs at vcm and 50 mV either side
.include receiver.sp

vsupply vdd 0 dc {vdd}

.control
set num_threads=1
let vcm_error_mv = 0
foreach offset 0 -0.05 0.05
  alterparam cm_offset=$offset
  reset
  op
  foreach stage 1 2 3 4
    let error = 1e3 * (v(vcm) - (v(xdut.d{$stage}ip) + v(xdut.d{$stage}qp) + v(xdut.d{$stage}in) + v(xdut.d{$stage}qn)) / 4)
    if abs(error) > abs(vcm_error_mv)
      let vcm_error_mv = error
    end
  end
end

let vcm_v = v(vcm)
print vcm_error_mv
print vcm_v
.endc
.end
