CTLE stage 1 DC linear range with the input on inp alone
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
print linear_range_mv linear_low_mv linear_high_mv gain_vcm
.endc
.end
