deser: clock buffer, divider, selecting flip-flops and deserialisers

.include ../cells/clk_buf.sp
.include ../cells/clk_div.sp
.include ../cells/dfe_sel.sp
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

* one supply for each block, for its power
Vdd vdd 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vdiv vdd_div 0 {vdd}
Vseld vdd_seld 0 {vdd}
Vsele vdd_sele 0 {vdd}
Vdesd vdd_desd 0 {vdd}
Vdese vdd_dese 0 {vdd}

* bench clock, 8 GHz, 15 ps 10-90% edges through 100 ohm
Vck ck_src 0 PULSE(0 {vdd} 100p 18.75p 18.75p 43.75p 125p)
Rck ck_src ck_in 100

Xbuf ck_in ck_s ck_l vdd_buf 0 clk_buf
* three slicers with their DACs, 6 fF of gate each, and their clock wires
Cslicers ck_s 0 18f
Cwck_s ck_s 0 {9f*wire*cscale}
* five flip-flop clock pins
Cwck_l ck_l 0 {15f*wire*cscale}

* slicer latch stand-ins with PRBS7 segments, data from all ones, error from 0x35,
* driven as in the slicer's latch, 3 fins up and 2 down
Vsd sd_in 0 PWL(0 0
+ {tq+975p} 0 {tq+985p} {vdd} {tq+1725p} {vdd} {tq+1735p} 0 {tq+1850p} 0 {tq+1860p} {vdd}
+ {tq+2475p} {vdd} {tq+2485p} 0 {tq+2725p} 0 {tq+2735p} {vdd} {tq+3225p} {vdd} {tq+3235p} 0
+ {tq+3350p} 0 {tq+3360p} {vdd} {tq+3475p} {vdd} {tq+3485p} 0 {tq+3600p} 0 {tq+3610p} {vdd}
+ {tq+3975p} {vdd} {tq+3985p} 0 {tq+4475p} 0 {tq+4485p} {vdd} {tq+4725p} {vdd} {tq+4735p} 0
+ {tq+4850p} 0 {tq+4860p} {vdd} {tq+5225p} {vdd} {tq+5235p} 0 {tq+5350p} 0 {tq+5360p} {vdd}
+ {tq+5475p} {vdd} {tq+5485p} 0)
Vse se_in 0 PWL(0 {vdd}
+ {tq+225p} {vdd} {tq+235p} 0 {tq+475p} 0 {tq+485p} {vdd} {tq+600p} {vdd} {tq+610p} 0
+ {tq+725p} 0 {tq+735p} {vdd} {tq+850p} {vdd} {tq+860p} 0 {tq+1100p} 0 {tq+1110p} {vdd}
+ {tq+1225p} {vdd} {tq+1235p} 0 {tq+1725p} 0 {tq+1735p} {vdd} {tq+1850p} {vdd} {tq+1860p} 0
+ {tq+2100p} 0 {tq+2110p} {vdd} {tq+2475p} {vdd} {tq+2485p} 0 {tq+2725p} 0 {tq+2735p} {vdd}
+ {tq+2850p} {vdd} {tq+2860p} 0 {tq+2975p} 0 {tq+2985p} {vdd} {tq+3225p} {vdd} {tq+3235p} 0
+ {tq+3350p} 0 {tq+3360p} {vdd} {tq+3475p} {vdd} {tq+3485p} 0 {tq+3850p} 0 {tq+3860p} {vdd}
+ {tq+3975p} {vdd} {tq+3985p} 0 {tq+4350p} 0 {tq+4360p} {vdd} {tq+4600p} {vdd} {tq+4610p} 0
+ {tq+4850p} 0 {tq+4860p} {vdd} {tq+5100p} {vdd} {tq+5110p} 0 {tq+5225p} 0 {tq+5235p} {vdd}
+ {tq+5350p} {vdd} {tq+5360p} 0 {tq+5475p} 0 {tq+5485p} {vdd})
Nsdn sd sd_in 0 0 nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nsdp sd sd_in vdd vdd pmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
Nsen se se_in 0 0 nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nsep se se_in vdd vdd pmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
Cwsd sd 0 {2f*wire*cscale}
Cwse se 0 {2f*wire*cscale}

* both selecting flip-flops as retimers, normal select
Vlo lo 0 0
Xseld sd sd ck_l lo lo d vdd_seld 0 dfe_sel
Xsele se se ck_l lo lo e vdd_sele 0 dfe_sel
Cwd d 0 {1f*wire*cscale}
Cwe e 0 {1f*wire*cscale}

Xdiv ck_l ck4g ck2g vdd_div 0 clk_div
* two deserialisers and the logic's clock pin
Cwck4g ck4g 0 {1f*wire*cscale}
Cwck2g ck2g 0 {(1f+1f*wire)*cscale}

Xdesd d ck_l ck4g ck2g dq0 dq1 dq2 dq3 vdd_desd 0 deser_1to4
Xdese e ck_l ck4g ck2g eq0 eq1 eq2 eq3 vdd_dese 0 deser_1to4
* logic inputs, 1 fF each, and their wires
Cdq0 dq0 0 {(1f+1f*wire)*cscale}
Cdq1 dq1 0 {(1f+1f*wire)*cscale}
Cdq2 dq2 0 {(1f+1f*wire)*cscale}
Cdq3 dq3 0 {(1f+1f*wire)*cscale}
Ceq0 eq0 0 {(1f+1f*wire)*cscale}
Ceq1 eq1 0 {(1f+1f*wire)*cscale}
Ceq2 eq2 0 {(1f+1f*wire)*cscale}
Ceq3 eq3 0 {(1f+1f*wire)*cscale}

* under half the CPU of a 0.493 ps step, with every timing within 0.2 ps of it
.tran 0.5p 5.8n 0 1.493p

.control
set wr_singlescale
set wr_vecnames
run
let i_buf = -i(vbuf)
let i_div = -i(vdiv)
let i_seld = -i(vseld)
let i_sele = -i(vsele)
let i_desd = -i(vdesd)
let i_dese = -i(vdese)
let stop = time[length(time) - 1]
if stop > 5.79e-9
  wrdata deser.txt v(vdd) v(ck_in) v(ck_s) v(ck_l) v(ck4g) v(ck2g) v(d) v(e) v(dq0) v(dq1) v(dq2) v(dq3) v(eq0) v(eq1) v(eq2) v(eq3) i_buf i_div i_seld i_sele i_desd i_dese
else
  echo "transient stopped early, at $&stop s"
end
.endc
.end
