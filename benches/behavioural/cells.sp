* Behavioural stand-ins for the lane's leaf blocks, same names and ports as cells/
* They close the lane bench before the transistor blocks exist and are never used by a signoff bench.
* Every delay is set here explicitly (no 1 ns XSPICE defaults): switches and B-sources have none of their own.

.model bsw sw vt={vdd/2} vh=0 ron=10 roff=1e12

* flip-flop on the rising edge: master tracks while ck is low, slave while ck is high
.subckt bff_rise d ck q vdd vss
bckb ckb vss v = {vdd} - v(ck)
s1 d m ckb vss bsw
c1 m vss 2f
e1 mb vss m vss 1
s2 mb s ck vss bsw
c2 s vss 2f
rleak s vss 1g
* 8 ps clock to q
e2 qi vss s vss 1
r2 qi q 2k
c3 q vss 4f
.ends bff_rise

* flip-flop on the falling edge
.subckt bff_fall d ck q vdd vss
bckb ckb vss v = {vdd} - v(ck)
s1 d m ck vss bsw
c1 m vss 2f
e1 mb vss m vss 1
s2 mb s ckb vss bsw
c2 s vss 2f
* the leak sets a held node firmly low at the operating point; against roff alone it would sit mid-rail
rleak s vss 1g
e2 qi vss s vss 1
r2 qi q 2k
c3 q vss 4f
.ends bff_fall

.subckt rx_frontend pad inp inn mute vcm vdd vss
cesd pad vss 200f
rt1 pad tap 25
rt2 tap vss 25
cc tap inp 1.5p
rb inp vcm 200k
rrep inp inn 1meg
crep inn vss 2p
.ends rx_frontend

.subckt lane_bias iref vcm vbn vbdac vdd vss
rref iref vss 30k
bcm vcm vss v = 0.45
rbn vbn vss 1meg
rbd vbdac vss 1meg
.ends lane_bias

* zero near 0.7 GHz, 7 dB of boost a stage, 25 GHz output pole, soft limit at 0.3 V
.subckt ctle_stage inp inn outp outn code0 code1 code2 code3 vbn vdd vss
ein u vss inp inn 1
r1 u w 1.24k
c1 u w 184f
r2 w vss 0.56k
blim y vss v = 0.3*tanh(5.6*v(w)/0.3)
rp y z 1k
cp z vss 6.4f
bp outp vss v = 0.5 + 0.5*v(z)
bn outn vss v = 0.5 - 0.5*v(z)
.ends ctle_stage

* the DACs' currents, 1 mA per volt of threshold, set v(ip) - v(in) across 1 kohm
.subckt sa_slicer inp inn ck q qb ip in vdd vss
rip ip vss 1k
rin in vss 1k
bcmp c vss v = {vdd}/2*(1 + tanh((v(inp) - v(inn) - (v(ip) - v(in)))/1m))
xff c ck qi vdd vss bff_rise
rq qi q 10
bqb qb vss v = {vdd} - v(q)
.ends sa_slicer

.subckt thr_dac code0 code1 code2 code3 code4 code5 code6 code7 ip in ck vbdac vdd vss
bmag mag vss v = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5) + 64*v(code6))/{vdd}
bp vss ip i = 1e-3*2e-3*v(mag)*(v(code7) > {vdd}/2 ? 0.5 : -0.5)
bn vss in i = -1e-3*2e-3*v(mag)*(v(code7) > {vdd}/2 ? 0.5 : -0.5)
.ends thr_dac

.subckt trim_dac code0 code1 code2 code3 code4 code5 ip in ck vbdac vdd vss
bmag mag vss v = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4))/{vdd}
bp vss ip i = 1e-3*3e-3*v(mag)*(v(code5) > {vdd}/2 ? 0.5 : -0.5)
bn vss in i = -1e-3*3e-3*v(mag)*(v(code5) > {vdd}/2 ? 0.5 : -0.5)
.ends trim_dac

.subckt dfe_sel qp qm ck sel0 sel1 d vdd vss
bmux x vss v = (v(d) > {vdd}/2 ? v(qp) : v(qm))
xff x ck d vdd vss bff_rise
.ends dfe_sel

* 12 ps of insertion delay
.subckt clk_buf ck_in ck_s ck_l vdd vss
bs xs vss v = {vdd}/2*(1 + tanh((v(ck_in) - {vdd}/2)/20m))
rs xs ck_s 1k
cs ck_s vss 12f
bl xl vss v = {vdd}/2*(1 + tanh((v(ck_in) - {vdd}/2)/20m))
rl xl ck_l 1k
cl ck_l vss 12f
.ends clk_buf

.subckt clk_div ck_l ck4g ck2g vdd vss
bn4 n4 vss v = {vdd} - v(ck4g)
xf4 n4 ck_l ck4g vdd vss bff_rise
bn2 n2 vss v = {vdd} - v(ck2g)
xf2 n2 ck4g ck2g vdd vss bff_rise
.ends clk_div

* shift on the falling edge of ck_l (mid-bit), load on the falling edge of ck2g; q0 is the oldest bit
.subckt deser_1to4 din ck_l ck4g ck2g q0 q1 q2 q3 vdd vss
xs0 din ck_l s0 vdd vss bff_fall
xs1 s0 ck_l s1 vdd vss bff_fall
xs2 s1 ck_l s2 vdd vss bff_fall
xs3 s2 ck_l s3 vdd vss bff_fall
xq0 s3 ck2g q0 vdd vss bff_fall
xq1 s2 ck2g q1 vdd vss bff_fall
xq2 s1 ck2g q2 vdd vss bff_fall
xq3 s0 ck2g q3 vdd vss bff_fall
.ends deser_1to4
