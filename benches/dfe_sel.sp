dfe_sel: selecting flip-flop with disagreeing slicers (DR-6)

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../cells/dfe_sel.sp
.include ../cells/clk_buf.sp
.include ../cells/clk_div.sp
.include ../cells/deser_1to4.sp

.param vdd=0.70 rscale=1 cscale=1
.param wire=1
.temp 25

* Merge breakpoints closer than 1 fs. Steps of exactly 0.5 ps otherwise land a
* rounding error short of a source corner, and the run stops with a timestep too small.
.options minbreak=1e-15

* slicer q delay after the bench clock edge, sized for a 10 mV decision
.param tq=60p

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
Nqpn qp qp_in 0 0 nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nqpp qp qp_in vdd vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nqmn qm qm_in 0 0 nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nqmp qm qm_in vdd vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
* DFE feedback wires, three selecting flip-flops on each
Cwqp qp 0 {6f*wire*cscale}
Cwqm qm 0 {6f*wire*cscale}

* mode codes
Vlo lo 0 0
Vhi hi 0 {vdd}

* device under test, normal select
Xdut qp qm ck_l lo lo d vdd 0 dfe_sel
* the same cell forced to qp (01) and to qm (10)
Xforcep qp qm ck_l hi lo dp vdd 0 dfe_sel
Xforcem qp qm ck_l lo hi dm vdd 0 dfe_sel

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

.tran 0.5p 3.2n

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
