ppf_array trim bank span and step

.param code=4
.param band=0
.param vcm={vdd-0.2}

vdd vdd 0 {vdd}

* TRIM CODE
vt2 t2 0 {vdd*floor(code/4)}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0 0 {vdd*(code-2*floor(code/2))}
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

* BAND
vband band 0 {vdd*band}
vbandn bandn 0 {vdd*(1-band)}

* SIGNAL NETS
* Every stage's qp input drives the capacitor branch of its ip arm, and the branch current is
* taken in the ip output's own source, so shunt loads at either end stay out of the figure.
vdrive drive 0 dc {vcm} ac 1
vhold hold 0 dc {vcm}
vout1 out1 0 dc {vcm}
vout2 out2 0 dc {vcm}
vout3 out3 0 dc {vcm}
vout4 out4 0 dc {vcm}

xdut vdd 0 trim2 trim1 trim0 band bandn
+ hold drive hold hold out1 hold hold hold
+ hold drive hold hold out2 hold hold hold
+ hold drive hold hold out3 hold hold hold
+ hold drive hold hold out4 hold hold hold
+ ppf_array

.control
set num_threads=1

* CODE SWEEP
* Plots are destroyed before each run so that a failed analysis leaves its entry at -1
* instead of the previous run's current. The second band is measured at twice each notch.
compose fnotch values 0 34e6 22e6 16e6 45e6
let ceff = vector(64)*0 - 1
let beff = vector(64)*0
let geff = vector(64)*0
foreach band 0 1
  foreach code 0 1 2 3 4 5 6 7
    alterparam band = $band
    alterparam code = $code
    reset
    foreach stage 1 2 3 4
      destroy all
      let f = fnotch[$stage]*(1 + $band)
      ac lin 1 $&f $&f
      let y = i(vout$stage)
      let index = $code + 8*($stage - 1) + 32*$band
      let ceff[index] = imag(y)/(2*pi*f)
      let beff[index] = imag(y)
      let geff[index] = real(y)
    end
  end
end
setplot const

* FIGURES
if vecmin(ceff) > 0
  foreach band 0 1
    let span = 1
    let step = 0
    let rc = 0
    foreach stage 1 2 3 4
      let base = 8*($stage - 1) + 32*$band
      let code0 = 1e12*ceff[base]
      let code3 = 1e12*ceff[base + 3]
      let code4 = 1e12*ceff[base + 4]
      let code7 = 1e12*ceff[base + 7]
      let mid = (code3 + code4)/2
      let up = (code0 - mid)/mid
      let down = (mid - code7)/mid
      let span = (span + up - abs(span - up))/2
      let span = (span + down - abs(span - down))/2
      let largest = 1e12*vecmax(abs(ceff[base, base + 6] - ceff[base + 1, base + 7]))/mid
      let step = (step + largest + abs(step - largest))/2
      if $band = 0
        echo stage{$stage}_code0_pf = $&code0
        echo stage{$stage}_code3_pf = $&code3
        echo stage{$stage}_code4_pf = $&code4
        echo stage{$stage}_code7_pf = $&code7
      else
        echo band2_stage{$stage}_code0_pf = $&code0
        echo band2_stage{$stage}_code3_pf = $&code3
        echo band2_stage{$stage}_code4_pf = $&code4
        echo band2_stage{$stage}_code7_pf = $&code7
      end

      * Codes 3, 5 and 6 each leave one bit on (bits 2, 1 and 0). Against code 7, the G/B of
      * that bit's branch is omega Ron C of its switch.
      foreach on 3 5 6
        let ratio = (geff[base + $on] - geff[base + 7])/(beff[base + $on] - beff[base + 7])
        let rc = (rc + ratio + abs(rc - ratio))/2
      end
    end
    if $band = 0
      let span_pct = 100*span
      let step_max_pct = 100*step
      let switch_rc_pct = 100*rc
      print span_pct step_max_pct switch_rc_pct
    else
      let band2_span_pct = 100*span
      let band2_step_max_pct = 100*step
      let band2_switch_rc_pct = 100*rc
      print band2_span_pct band2_step_max_pct band2_switch_rc_pct
    end
  end
else
  echo trim bank analysis failed so no figures
end
.endc

.end
