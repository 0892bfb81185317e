CTLE two-stage AC response at code 15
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

* balanced 1 V differential around vcm
Vinp inp vcm dc 0 ac 0.5
Vinn inn vcm dc 0 ac 0.5 180

* highest code
Vcode code 0 {vdd}

* two stages on the same code
X1 inp inn mid_p mid_n code code code code code code code code code code code code code code code vbn vdd 0 ctle_stage
X2 mid_p mid_n outp outn code code code code code code code code code code code code code code code vbn vdd 0 ctle_stage

* wire between the stages
Cmidp mid_p 0 {1f*wire*cscale}
Cmidn mid_n 0 {1f*wire*cscale}

* three slicer inputs on each output, 1.5 fF of gate and 2 fF of wire each
Coutp outp 0 {3*1.5f+3*2f*wire*cscale}
Coutn outn 0 {3*1.5f+3*2f*wire*cscale}

* bias lines
Cvbn vbn 0 {1f*wire*cscale}
Cvbdac vbdac 0 {1f*wire*cscale}

.control
ac dec 50 1e6 20e9
let vdiff_in = v(inp) - v(inn)
let vdiff_out = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata ctle_ac.txt vdiff_in vdiff_out
.endc
.end
