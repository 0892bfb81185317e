dfe_sel: selecting flip-flop with disagreeing slicers (DR-6)

.include ../cells/dfe_sel.sp
.include ../cells/clk_buf.sp
.include ../cells/clk_div.sp
.include ../cells/deser_1to4.sp

.param vdd=0.70 rscale=1 cscale=1
.param wire=1

* Steps of exactly 0.5 ps can land a rounding error short of a source corner or
* of the stop time, and the run then ends on a timestep too small. We merge close
* breakpoints and keep the largest step off the 0.25 ps grid of the sources.
.options minbreak=1e-15

* 10 Gohm from every node to ground. Nodes between two off devices carry almost no
* leakage at -40 C, and the operating point fails to converge without it.
.options rshunt=1e10

* slicer q delay after the bench clock edge: clock buffer and a 10 mV decision
.param tq=80p

Vdd vdd 0 {vdd}

* bench clock, 8 GHz, 15 ps 10-90% edges through 100 ohm
Vck ck_src 0 PULSE(0 {vdd} 100p 18.75p 18.75p 43.75p 125p)
Rck ck_src ck_in 100

Xbuf ck_in ck_s ck_l vdd 0 clk_buf
* three slicers with their DACs, 6 fF of gate each, and their clock wires
Cslicers ck_s 0 18f
Cwck_s ck_s 0 {9f*wire*cscale}

* slicer latch stand-ins: inverters switching tq after each clock edge
* UI 4 and 15: qp=0, qm=1 after d=1; UI 8 and 18: the same after d=0
Vqp qp_in 0 PWL(0 0
+ {tq+600p} 0 {tq+610p} {vdd}
+ {tq+725p} {vdd} {tq+735p} 0
+ {tq+850p} 0 {tq+860p} {vdd}
+ {tq+1350p} {vdd} {tq+1360p} 0
+ {tq+1725p} 0 {tq+1735p} {vdd}
+ {tq+1850p} {vdd} {tq+1860p} 0
+ {tq+1975p} 0 {tq+1985p} {vdd}
+ {tq+2100p} {vdd} {tq+2110p} 0
+ {tq+2225p} 0 {tq+2235p} {vdd}
+ {tq+2600p} {vdd} {tq+2610p} 0
+ {tq+2850p} 0 {tq+2860p} {vdd})
Vqm qm_in 0 PWL(0 0
+ {tq+850p} 0 {tq+860p} {vdd}
+ {tq+1100p} {vdd} {tq+1110p} 0
+ {tq+1225p} 0 {tq+1235p} {vdd}
+ {tq+1475p} {vdd} {tq+1485p} 0
+ {tq+1600p} 0 {tq+1610p} {vdd}
+ {tq+1850p} {vdd} {tq+1860p} 0
+ {tq+2225p} 0 {tq+2235p} {vdd}
+ {tq+2350p} {vdd} {tq+2360p} 0
+ {tq+2475p} 0 {tq+2485p} {vdd}
+ {tq+2600p} {vdd} {tq+2610p} 0
+ {tq+2725p} 0 {tq+2735p} {vdd})
* output drivers as in the slicer's latch, 3 fins up and 2 down, one pair for each flip-flop
Nqpn qp qp_in 0 0 nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nqpp qp qp_in vdd vdd pmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
Nqmn qm qm_in 0 0 nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nqmp qm qm_in vdd vdd pmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
Nqp_fpn qp_fp qp_in 0 0 nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nqp_fpp qp_fp qp_in vdd vdd pmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
Nqm_fpn qm_fp qm_in 0 0 nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nqm_fpp qm_fp qm_in vdd vdd pmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
Nqp_fmn qp_fm qp_in 0 0 nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nqp_fmp qp_fm qp_in vdd vdd pmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
Nqm_fmn qm_fm qm_in 0 0 nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nqm_fmp qm_fm qm_in vdd vdd pmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
* DFE feedback wires
Cwqp qp 0 {2f*wire*cscale}
Cwqm qm 0 {2f*wire*cscale}
Cwqp_fp qp_fp 0 {2f*wire*cscale}
Cwqm_fp qm_fp 0 {2f*wire*cscale}
Cwqp_fm qp_fm 0 {2f*wire*cscale}
Cwqm_fm qm_fm 0 {2f*wire*cscale}

* mode codes
Vlo lo 0 0
Vhi hi 0 {vdd}

* device under test, normal select
Xdut qp qm ck_l lo lo d vdd 0 dfe_sel
* the same cell forced to qp (01) and to qm (10)
Xforcep qp_fp qm_fp ck_l hi lo dp vdd 0 dfe_sel
Xforcem qp_fm qm_fm ck_l lo hi dm vdd 0 dfe_sel

* the rest of the flip-flop clock load
Xdiv ck_l ck4g ck2g vdd 0 clk_div
Xdesd d ck_l ck4g ck2g dq0 dq1 dq2 dq3 vdd 0 deser_1to4
Xdese dp ck_l ck4g ck2g eq0 eq1 eq2 eq3 vdd 0 deser_1to4
Cwck_l ck_l 0 {18f*wire*cscale}
Cwd d 0 {1f*wire*cscale}
Cwdp dp 0 {1f*wire*cscale}
Cwdm dm 0 {1f*wire*cscale}
Cwck4g ck4g 0 {1f*wire*cscale}
Cwck2g ck2g 0 {1f*wire*cscale}
Cq dq0 0 1f
Cq1 dq1 0 1f
Cq2 dq2 0 1f
Cq3 dq3 0 1f
Cq4 eq0 0 1f
Cq5 eq1 0 1f
Cq6 eq2 0 1f
Cq7 eq3 0 1f

* under half the CPU of a 0.493 ps step, with every timing within 0.2 ps of it
.tran 0.5p 3.2n 0 1.493p

.control
set wr_singlescale
set wr_vecnames
run
let stop = time[length(time) - 1]
if stop > 3.19e-9
  wrdata dfe_sel.txt v(vdd) v(ck_l) v(qp) v(qm) v(d) v(dp) v(dm) v(xdut.mb)
else
  echo "transient stopped early, at $&stop s"
end
.endc
.end
