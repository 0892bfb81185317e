CTLE DC linearity with the input on inp alone
.include ../cells/lane_bias.sp
.include ../cells/ctle_stage.sp

* defaults for a run by hand; signoff sets its own after these
.param vdd=0.7 rscale=1 cscale=1
.param wire=1

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 10u

* bias
Xbias iref vcm vbn vbdac vdd 0 lane_bias

* inn held at vcm as by the replica, inp swept around it
Vinp inp vcm dc 0
Vinn inn vcm dc 0

* real swing at inp
* Peak |inp - inn| of PRBS7 through the 13 dB channel at ss_cold with R and C at 1.15, the largest over
* the corners and crossings (fe_ctle's deck with the slicers in reset, schematic). It follows the tap
* ratio of rx_frontend, so it must be measured again whenever the termination changes.
.param swing=0.1025
Vswing swing 0 {swing}

* highest code
Vcode code 0 {vdd}

* stage 1, loaded by stage 2
X1 inp inn mid_p mid_n code code code code code code code code code code code code code code code vbn vdd 0 ctle_stage
X2 mid_p mid_n outp outn code code code code code code code code code code code code code code code vbn vdd 0 ctle_stage
Cmidp mid_p 0 {1f*wire*cscale}
Cmidn mid_n 0 {1f*wire*cscale}
Coutp outp 0 {3*1.5f+3*2f*wire*cscale}
Coutn outn 0 {3*1.5f+3*2f*wire*cscale}

.control
dc vinp -0.3 0.3 0.001
let vout = v(mid_p) - v(mid_n)
let gain = deriv(vout)
let points = length(gain)
let centre = floor(points/2)
let gain_centre = gain[centre]
if gain_centre <= 0
  echo "ctle_dc: no positive gain at vcm"
  quit 1
end

* walk out from vcm while the gain stays within 10% of its value there
let upper = centre
let going = 1
while going > 0
  let next = upper + 1
  if next > points - 1
    let going = 0
  else
    if abs(gain[next]/gain_centre - 1) > 0.1
      let going = 0
    else
      let upper = next
    end
  end
end
let lower = centre
let going = 1
while going > 0
  let next = lower - 1
  if next < 0
    let going = 0
  else
    if abs(gain[next]/gain_centre - 1) > 0.1
      let going = 0
    else
      let lower = next
    end
  end
end

let sweep = v(inp) - v(inn)
let linear_low_mv = 1000*sweep[lower]
let linear_high_mv = 1000*sweep[upper]
let linear_range_mv = linear_high_mv - linear_low_mv
let gain_vcm = gain_centre

* worst gain error of each stage over the real swing
* Stage 2 is taken at the input that stage 1 gives it, common-mode shift included.
let swing_v = v(swing)
let swing = swing_v[centre]
if swing >= abs(sweep[0]) | swing >= abs(sweep[points - 1])
  echo "ctle_dc: swing beyond the sweep"
  quit 1
end
let vout2 = v(outp) - v(outn)
let gain_both = deriv(vout2)
let gain2_centre = gain_both[centre]/gain_centre
if gain2_centre <= 0
  echo "ctle_dc: no positive stage 2 gain at vcm"
  quit 1
end
let error1 = 0
let error2 = 0
let k = 0
while k < points
  if abs(sweep[k]) <= swing
    if gain[k] <= 0
      echo "ctle_dc: stage 1 gain not positive inside the swing"
      quit 1
    end
    let error_k = abs(gain[k]/gain_centre - 1)
    if error_k > error1
      let error1 = error_k
    end
    let error_k = abs(gain_both[k]/gain[k]/gain2_centre - 1)
    if error_k > error2
      let error2 = error_k
    end
  end
  let k = k + 1
end
let swing_mv = 1000*swing
let gain_error_at_swing_pct = 100*error1
let stage2_gain_error_at_swing_pct = 100*error2
print linear_range_mv linear_low_mv linear_high_mv gain_vcm swing_mv gain_error_at_swing_pct stage2_gain_error_at_swing_pct
.endc
.end
