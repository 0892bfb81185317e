* startup: rx_frontend and lane_bias from empty capacitors up to the release of mute
.include ../cells/rx_frontend.sp
.include ../cells/lane_bias.sp
.include ../cells/ctle_stage.sp

* defaults for a run by hand; signoff sets its own after these
.param vdd=0.7 rscale=1 cscale=1
.param wire=1

* sequence
* rx_ctrl holds precharge for t_precharge = 500 words (1 us) and then calibrates with mute still
* high. The shortest calibration decides each slicer once, on exactly half ones, so a slicer takes
* settle_words + 2 = 6 words of wait (block[15:8] = 4) and cal_words = 4 counted words, 10 words.
* One word for cal_start, 3 x 10 for p, m and e, and one for done to reach the sequencer put the
* fall of mute 32 words (64 ns) after the fall of precharge. The few words from the end of reset to
* the rise of precharge are left out, which only shortens the settling.
.param t_ramp=10n
.param t_reset=20n
.param t_edge=50p
.param t_precharge={t_reset + 1u}
.param t_release={t_precharge + 64n}

* supplies, reference and line, all from 0 V at t = 0
* The driver idles at the PRBS7 mean of model/driver.py. The coax's DC resistance (about 1.2 ohm
* at 25 C) is left out, which puts the pad about 4 mV higher than behind the cable.
Vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
Iref vdd iref pwl(0 0 {t_ramp} 10u)
Vdrv drv 0 pwl(0 0 {t_ramp} 0.604724)

* rx_ctrl outputs through a logic gate's 1 kohm, 50 ps edges; mute follows the supply in reset
Vmute mute_drv 0 pwl(0 0 {t_ramp} {vdd} {t_release} {vdd} {t_release + t_edge} 0)
Vprecharge precharge_drv 0 pwl(0 0 {t_reset} 0 {t_reset + t_edge} {vdd} {t_precharge} {vdd} {t_precharge + t_edge} 0)
Vprecharge_off precharge_off_drv 0 0

* front end with precharge
Rdrv drv pad 50
Rmute mute_drv mute 1k
Rprecharge precharge_drv precharge 1k
Xbias iref vcm vbn vbdac vdd 0 lane_bias
Xfe pad inp inn mute precharge vcm vdd 0 rx_frontend
Xctle1 inp inn midp midn vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 vbn vdd 0 ctle_stage

* lane wire loads
Cpad pad 0 {5f*wire*cscale}
Cvcm vcm 0 {1f*wire*cscale}
Cvbn vbn 0 {1f*wire*cscale}
Cvbdac vbdac 0 {1f*wire*cscale}
Cinp inp 0 {1f*wire*cscale}
Cinn inn 0 {1f*wire*cscale}
Cmidp midp 0 {1f*wire*cscale}
Cmidn midn 0 {1f*wire*cscale}

* the same with precharge held low
Iref_off vdd iref_off pwl(0 0 {t_ramp} 10u)
Rdrv_off drv pad_off 50
Rmute_off mute_drv mute_off 1k
Rprecharge_off precharge_off_drv precharge_off 1k
Xbias_off iref_off vcm_off vbn_off vbdac_off vdd 0 lane_bias
Xfe_off pad_off inp_off inn_off mute_off precharge_off vcm_off vdd 0 rx_frontend
Xctle1_off inp_off inn_off midp_off midn_off vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 vbn_off vdd 0 ctle_stage
Cpad_off pad_off 0 {5f*wire*cscale}
Cvcm_off vcm_off 0 {1f*wire*cscale}
Cvbn_off vbn_off 0 {1f*wire*cscale}
Cvbdac_off vbdac_off 0 {1f*wire*cscale}
Cinp_off inp_off 0 {1f*wire*cscale}
Cinn_off inn_off 0 {1f*wire*cscale}
Cmidp_off midp_off 0 {1f*wire*cscale}
Cmidn_off midn_off 0 {1f*wire*cscale}

* The operating point at t = 0 has every source at 0 V, so every capacitor starts empty.
* Nodes between two off devices carry almost no leakage, so they get a 10 Gohm shunt. With ac and vcm
* within 2 mV of each other at the rise of precharge, ff_cold still stopped with timestep too small at
* iref under the trapezoidal rule, and runs with gear
.options reltol=1e-4 rshunt=1e10 method=gear
.tran 0.1n {t_release + 12n} 0 1n

.control
run
set wr_singlescale
set wr_vecnames
wrdata startup_tran.txt v(mute) v(precharge) v(precharge_off) v(pad) v(inp) v(inn) v(vcm) v(xfe.ac) v(xfe.rep) v(inp_off) v(inn_off) v(vcm_off)
.endc

.end
