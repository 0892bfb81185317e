Slicer threshold, DAC step, decision delay, aperture and power
.include ../cells/sa_slicer.sp
.include ../cells/thr_dac.sp
.include ../cells/trim_dac.sp

* defaults for a run by hand; signoff sets its own after these
.param vdd=0.7 rscale=1 cscale=1
.param wire=1

* run settings, changed by the control block
.param thr_code=0 trim_code=0
.param vlo=-10m vhi=10m tr0=350p tramp=3125p
.param vod=0 ck_lo=0 win=1

* supplies, split to see where the power goes
Vsl vdd_sl 0 {vdd}
Vthr vdd_thr 0 {vdd}
Vtrim vdd_trim 0 {vdd}
Vck vdd_ck 0 {vdd}
Vbias vdd_b 0 {vdd}

* bench clock, 8 GHz through 100 ohm with 15 ps edges, first rise at 100 ps
Vclk ck_src 0 pulse({ck_lo*vdd} {vdd} 100p 18.75p 18.75p 43.75p 125p)
Rclk ck_src ck_in 100

* stand-in clock buffer, sized as one slicer's share of clk_buf
Nc1p ck_mid ck_in vdd_ck vdd_ck pmos_lvt l=20n nfin=4 adeo={4*1.2e-15} aseo={4*1.2e-15} pdeo={4*88n} pseo={4*88n}
Nc1n ck_mid ck_in 0 0 nmos_lvt l=20n nfin=4 adeo={4*1.2e-15} aseo={4*1.2e-15} pdeo={4*88n} pseo={4*88n}
Nc2p ck ck_mid vdd_ck vdd_ck pmos_lvt l=20n nfin=14 adeo={14*1.2e-15} aseo={14*1.2e-15} pdeo={14*88n} pseo={14*88n}
Nc2n ck ck_mid 0 0 nmos_lvt l=20n nfin=14 adeo={14*1.2e-15} aseo={14*1.2e-15} pdeo={14*88n} pseo={14*88n}
Cwck ck 0 {3f*wire*cscale}

* DAC bias, 10 uA into a diode-connected nmos_lvt as lane_bias makes it
Ibias vdd_b vbdac 10u
Nbias vbdac vbdac 0 0 nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Cbias vbdac 0 {1p*cscale}

* input, a ramp (or step) plus an alternating part, split evenly around 0.5 V
* 530 ohm is the CTLE load resistor that drives the slicer
Vcm cm 0 0.5
Vrp rp cm pwl(0 {vlo/2} {tr0} {vlo/2} {tr0+tramp} {vhi/2}) ac 1
Vap src_p rp pulse({-vod/2} {vod/2} 175p 2p 2p 123p 250p)
Vrn rn cm pwl(0 {-vlo/2} {tr0} {-vlo/2} {tr0+tramp} {-vhi/2})
Van src_n rn pulse({vod/2} {-vod/2} 175p 2p 2p 123p 250p)
Rinp src_p inp 530
Rinn src_n inn 530
Cwinp inp 0 {2f*wire*cscale*win}
Cwinn inn 0 {2f*wire*cscale*win}

* threshold code as steering enables: the magnitude bits on enn for a positive code, on enp for a negative one
Vtp0 tp0 0 {(floor(abs(thr_code)/1)-2*floor(abs(thr_code)/2)) > 0.5 && thr_code < 0 ? vdd : 0}
Vtp1 tp1 0 {(floor(abs(thr_code)/2)-2*floor(abs(thr_code)/4)) > 0.5 && thr_code < 0 ? vdd : 0}
Vtp2 tp2 0 {(floor(abs(thr_code)/4)-2*floor(abs(thr_code)/8)) > 0.5 && thr_code < 0 ? vdd : 0}
Vtp3 tp3 0 {(floor(abs(thr_code)/8)-2*floor(abs(thr_code)/16)) > 0.5 && thr_code < 0 ? vdd : 0}
Vtp4 tp4 0 {(floor(abs(thr_code)/16)-2*floor(abs(thr_code)/32)) > 0.5 && thr_code < 0 ? vdd : 0}
Vtp5 tp5 0 {(floor(abs(thr_code)/32)-2*floor(abs(thr_code)/64)) > 0.5 && thr_code < 0 ? vdd : 0}
Vtp6 tp6 0 {(floor(abs(thr_code)/64)-2*floor(abs(thr_code)/128)) > 0.5 && thr_code < 0 ? vdd : 0}
Vtn0 tn0 0 {(floor(abs(thr_code)/1)-2*floor(abs(thr_code)/2)) > 0.5 && thr_code > 0 ? vdd : 0}
Vtn1 tn1 0 {(floor(abs(thr_code)/2)-2*floor(abs(thr_code)/4)) > 0.5 && thr_code > 0 ? vdd : 0}
Vtn2 tn2 0 {(floor(abs(thr_code)/4)-2*floor(abs(thr_code)/8)) > 0.5 && thr_code > 0 ? vdd : 0}
Vtn3 tn3 0 {(floor(abs(thr_code)/8)-2*floor(abs(thr_code)/16)) > 0.5 && thr_code > 0 ? vdd : 0}
Vtn4 tn4 0 {(floor(abs(thr_code)/16)-2*floor(abs(thr_code)/32)) > 0.5 && thr_code > 0 ? vdd : 0}
Vtn5 tn5 0 {(floor(abs(thr_code)/32)-2*floor(abs(thr_code)/64)) > 0.5 && thr_code > 0 ? vdd : 0}
Vtn6 tn6 0 {(floor(abs(thr_code)/64)-2*floor(abs(thr_code)/128)) > 0.5 && thr_code > 0 ? vdd : 0}

* trim code, the same way
Vtrp0 trp0 0 {(floor(abs(trim_code)/1)-2*floor(abs(trim_code)/2)) > 0.5 && trim_code < 0 ? vdd : 0}
Vtrp1 trp1 0 {(floor(abs(trim_code)/2)-2*floor(abs(trim_code)/4)) > 0.5 && trim_code < 0 ? vdd : 0}
Vtrp2 trp2 0 {(floor(abs(trim_code)/4)-2*floor(abs(trim_code)/8)) > 0.5 && trim_code < 0 ? vdd : 0}
Vtrp3 trp3 0 {(floor(abs(trim_code)/8)-2*floor(abs(trim_code)/16)) > 0.5 && trim_code < 0 ? vdd : 0}
Vtrp4 trp4 0 {(floor(abs(trim_code)/16)-2*floor(abs(trim_code)/32)) > 0.5 && trim_code < 0 ? vdd : 0}
Vtrn0 trn0 0 {(floor(abs(trim_code)/1)-2*floor(abs(trim_code)/2)) > 0.5 && trim_code > 0 ? vdd : 0}
Vtrn1 trn1 0 {(floor(abs(trim_code)/2)-2*floor(abs(trim_code)/4)) > 0.5 && trim_code > 0 ? vdd : 0}
Vtrn2 trn2 0 {(floor(abs(trim_code)/4)-2*floor(abs(trim_code)/8)) > 0.5 && trim_code > 0 ? vdd : 0}
Vtrn3 trn3 0 {(floor(abs(trim_code)/8)-2*floor(abs(trim_code)/16)) > 0.5 && trim_code > 0 ? vdd : 0}
Vtrn4 trn4 0 {(floor(abs(trim_code)/16)-2*floor(abs(trim_code)/32)) > 0.5 && trim_code > 0 ? vdd : 0}

* slicer with its two DACs
Xsl inp inn ck q qb ip in vdd_sl 0 sa_slicer
Xthr tp0 tp1 tp2 tp3 tp4 tp5 tp6 tn0 tn1 tn2 tn3 tn4 tn5 tn6 ip in ck vbdac vdd_thr 0 thr_dac
Xtrim trp0 trp1 trp2 trp3 trp4 trn0 trn1 trn2 trn3 trn4 ip in ck vbdac vdd_trim 0 trim_dac

* dfe_sel input and DFE feedback wire on each output
Cq q 0 {1f*cscale}
Cqb qb 0 {1f*cscale}
Cwq q 0 {2f*wire*cscale}
Cwqb qb 0 {2f*wire*cscale}

.control
let period = 125p
let tedge = 100p
let tstep = 0.5p
let ncyc = 25
set failed = 0

* supply as the run sees it
op
let vdd_now = v(vdd_sl)
set vdd_s = "$&vdd_now"
destroy all
let half = $vdd_s / 2

* threshold search: a coarse ramp over 120 mV, then a fine one over 12 mV, 25 decisions each
* nominal steps only centre the first ramp
compose thr_list values 0 16 64 127 (-64) 0 0 0
compose trim_list values 0 0 0 0 0 31 (-31) 16
let nlist = 8
let found = vector(8)
let theta = vector(8)

let k = 0
while k < nlist
  let tc = thr_list[k]
  let rc = trim_list[k]
  alterparam thr_code = $&tc
  alterparam trim_code = $&rc
  let centre = 1.9e-3 * tc + 3.0e-3 * rc
  let span = 60e-3
  let stage = 0
  let tries = 0
  let ok = 1
  while stage < 2
    let lo = centre - span
    let hi = centre + span
    alterparam vlo = $&lo
    alterparam vhi = $&hi
    alterparam tr0 = 350p
    alterparam tramp = 3125p
    alterparam vod = 0
    reset
    tran 0.5p 3.5n
    if length(time) < 1000
      set failed = 1
    end
    linearize v(q)
    let nz = 0
    let n = 0
    while n < ncyc
      let idx = floor((tedge + (2 + n) * period + 100p) / tstep)
      if v(q)[idx] < half
        let nz = nz + 1
      end
      let n = n + 1
    end
    set nz_s = "$&nz"
    destroy all
    let nz = $nz_s
    let dv = (hi - lo) / ncyc
    if nz = 0
      let centre = centre - 1.8 * span
      let tries = tries + 1
    else
      if nz = ncyc
        let centre = centre + 1.8 * span
        let tries = tries + 1
      else
        let centre = lo + (nz - 0.4) * dv
        let span = span / 10
        let stage = stage + 1
      end
    end
    if tries > 4
      let ok = 0
      let stage = 2
    end
  end
  let found[k] = ok
  let theta[k] = centre
  if ok = 1
    echo "threshold at thr $&tc trim $&rc is $&centre V"
  else
    echo "no threshold found at thr $&tc trim $&rc within five coarse ramps"
  end
  let k = k + 1
end

* decision delay and power, input alternating around the threshold of each code
* runs: 10 mV and 2 mV at code 0, then 20 mV at thr 64 and at trim 16 for the DAC power
compose od_list values 10e-3 2e-3 20e-3 20e-3
compose dthr_list values 0 0 64 0
compose dtrim_list values 0 0 0 16
compose dbase_list values 0 0 2 7
let dly = vector(4)
let psl = vector(4)
let pthr = vector(4)
let ptrim = vector(4)
let pck = vector(4)
let k = 0
while k < 4
  let od = od_list[k]
  let tc = dthr_list[k]
  let rc = dtrim_list[k]
  let base = theta[dbase_list[k]]
  alterparam thr_code = $&tc
  alterparam trim_code = $&rc
  alterparam vlo = $&base
  alterparam vhi = $&base
  alterparam vod = $&od
  reset
  tran 0.5p 1.6n
  if length(time) < 500
    set failed = 1
  end
  linearize v(q) v(ck) i(vsl) i(vthr) i(vtrim) i(vck)
  let worst = 0
  let n = 3
  while n < 11
    let i0 = floor((tedge + n * period - 20p) / tstep)
    while v(ck)[i0] < half
      let i0 = i0 + 1
    end
    let q0 = v(q)[i0]
    let i1 = i0
    let go = 1
    while go
      if (v(q)[i1] - half) * (q0 - half) > 0
        let i1 = i1 + 1
      else
        let go = 0
      end
      if i1 > i0 + 200
        let go = 0
      end
    end
    let d = (i1 - i0) * tstep
    if d > worst
      let worst = d
    end
    let n = n + 1
  end
  let ia = floor((tedge + 3 * period) / tstep)
  let ib = floor((tedge + 11 * period) / tstep)
  let s_sl = 0
  let s_thr = 0
  let s_trim = 0
  let s_ck = 0
  let j = ia
  while j < ib
    let s_sl = s_sl - i(vsl)[j]
    let s_thr = s_thr - i(vthr)[j]
    let s_trim = s_trim - i(vtrim)[j]
    let s_ck = s_ck - i(vck)[j]
    let j = j + 1
  end
  let nseg = ib - ia
  set w_s = "$&worst"
  set p1_s = "$&s_sl"
  set p2_s = "$&s_thr"
  set p3_s = "$&s_trim"
  set p4_s = "$&s_ck"
  set n_s = "$&nseg"
  destroy all
  let dly[k] = $w_s
  let psl[k] = $p1_s * $vdd_s / $n_s
  let pthr[k] = $p2_s * $vdd_s / $n_s
  let ptrim[k] = $p3_s * $vdd_s / $n_s
  let pck[k] = $p4_s * $vdd_s / $n_s
  let k = k + 1
end

* aperture: bisect the time of a 40 mV step around the code 0 threshold until the fourth decision flips
let early = -40p
let late = 30p
let apert = 0
let m = 0
while m < 9
  let mid = (early + late) / 2
  let t_step = tedge + 3 * period + mid
  let lo = theta[0] - 20e-3
  let hi = theta[0] + 20e-3
  alterparam thr_code = 0
  alterparam trim_code = 0
  alterparam vlo = $&lo
  alterparam vhi = $&hi
  alterparam tr0 = $&t_step
  alterparam tramp = 1p
  alterparam vod = 0
  reset
  tran 0.5p 700p
  if length(time) < 300
    set failed = 1
  end
  linearize v(q) v(ck) v(inp) v(inn)
  let idx = floor((tedge + 3 * period + 100p) / tstep)
  let qd = v(q)[idx]
  let i0 = floor((tedge + 3 * period - 20p) / tstep)
  while v(ck)[i0] < half
    let i0 = i0 + 1
  end
  let i1 = floor((tedge + 3 * period - 60p) / tstep)
  while v(inp)[i1] - v(inn)[i1] < theta[0]
    let i1 = i1 + 1
  end
  let ap = (i1 - i0) * tstep
  set qd_s = "$&qd"
  set ap_s = "$&ap"
  destroy all
  if $qd_s > half
    let early = mid
  else
    let late = mid
  end
  let apert = $ap_s
  let m = m + 1
end

* input capacitance of inp with ck low (reset) and ck high (decided), bench wire left out
alterparam win = 0
alterparam thr_code = 0
alterparam trim_code = 0
alterparam vlo = 50m
alterparam vhi = 50m
alterparam vod = 0
alterparam ck_lo = 0
reset
ac lin 1 1e9 1e9
let cin = 1e15 * imag((v(src_p) - v(inp)) / 530 / v(inp)) / (2 * pi * 1e9)
set c1_s = "$&cin"
destroy all
alterparam ck_lo = 1
reset
ac lin 1 1e9 1e9
let cin = 1e15 * imag((v(src_p) - v(inp)) / 530 / v(inp)) / (2 * pi * 1e9)
set c2_s = "$&cin"
destroy all

* figures, printed only when every simulation ran
if $failed = 1
  echo "a simulation failed, no figures"
  quit
end
if found[0] = 1
  let offset_code0_mv = 1e3 * theta[0]
  print offset_code0_mv
end
if found[1] * found[0] = 1
  let thr_step16_mv = 1e3 * (theta[1] - theta[0]) / 16
  print thr_step16_mv
end
if found[2] * found[4] = 1
  let thr_step_mv = 1e3 * (theta[2] - theta[4]) / 128
  print thr_step_mv
end
if found[3] * found[0] = 1
  let thr_full_scale_mv = 1e3 * (theta[3] - theta[0])
  print thr_full_scale_mv
else
  echo "thr full scale: no threshold at code 127"
end
if found[5] * found[6] = 1
  let trim_step_mv = 1e3 * (theta[5] - theta[6]) / 62
  let trim_full_scale_mv = 1e3 * (theta[5] - theta[6]) / 2
  print trim_step_mv
  print trim_full_scale_mv
end
if found[7] * found[0] = 1
  let trim_step16_mv = 1e3 * (theta[7] - theta[0]) / 16
  print trim_step16_mv
end
if found[0] = 1
  let delay_10mv_ps = 1e12 * dly[0]
  let delay_2mv_ps = 1e12 * dly[1]
  print delay_10mv_ps
  print delay_2mv_ps
  let slicer_power_uw = 1e6 * psl[0]
  print slicer_power_uw
  let aperture_ps = 1e12 * apert
  print aperture_ps
end
if found[2] * found[0] = 1
  let thr_dac_power_uw = 1e6 * (psl[2] - psl[0] + pthr[2])
  print thr_dac_power_uw
end
if found[7] * found[0] = 1
  let trim_dac_power_uw = 1e6 * (psl[3] - psl[0] + ptrim[3])
  print trim_dac_power_uw
end
let clock_standin_power_uw = 1e6 * pck[0]
print clock_standin_power_uw
let cin_reset_ff = $c1_s
let cin_eval_ff = $c2_s
print cin_reset_ff
print cin_eval_ff
.endc
.end
