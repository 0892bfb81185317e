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

.subckt rx_frontend pad inp inn mute precharge vcm vdd vss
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
.subckt ctle_stage inp inn outp outn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vbn vdd vss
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

.subckt thr_dac enp0 enp1 enp2 enp3 enp4 enp5 enp6 enn0 enn1 enn2 enn3 enn4 enn5 enn6 ip in ck vbdac vdd vss
bmagp magp vss v = (v(enp0) + 2*v(enp1) + 4*v(enp2) + 8*v(enp3) + 16*v(enp4) + 32*v(enp5) + 64*v(enp6))/{vdd}
bmagn magn vss v = (v(enn0) + 2*v(enn1) + 4*v(enn2) + 8*v(enn3) + 16*v(enn4) + 32*v(enn5) + 64*v(enn6))/{vdd}
bp vss ip i = 1e-3*2e-3*0.5*(v(magn) - v(magp))
bn vss in i = -1e-3*2e-3*0.5*(v(magn) - v(magp))
.ends thr_dac

.subckt trim_dac enp0 enp1 enp2 enp3 enp4 enn0 enn1 enn2 enn3 enn4 ip in ck vbdac vdd vss
bmagp magp vss v = (v(enp0) + 2*v(enp1) + 4*v(enp2) + 8*v(enp3) + 16*v(enp4))/{vdd}
bmagn magn vss v = (v(enn0) + 2*v(enn1) + 4*v(enn2) + 8*v(enn3) + 16*v(enn4))/{vdd}
bp vss ip i = 1e-3*3e-3*0.5*(v(magn) - v(magp))
bn vss in i = -1e-3*3e-3*0.5*(v(magn) - v(magp))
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

* code registers as wires: the behavioural lane holds its codes static, and node s is where the
* lane decks set each latch's initial state
.subckt code_reg_wire d q
r1 d s 1
r2 s q 1
.ends code_reg_wire

.subckt code_reg code_load ck_in ck2g ck_s
+ lct0 lct1 lct2 lct3 lct4 lct5 lct6 lct7 lct8 lct9 lct10 lct11 lct12 lct13 lct14
+ lpp0 lpp1 lpp2 lpp3 lpp4 lpp5 lpp6 lpn0 lpn1 lpn2 lpn3 lpn4 lpn5 lpn6
+ lmp0 lmp1 lmp2 lmp3 lmp4 lmp5 lmp6 lmn0 lmn1 lmn2 lmn3 lmn4 lmn5 lmn6
+ ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14
+ pp0 pp1 pp2 pp3 pp4 pp5 pp6 pn0 pn1 pn2 pn3 pn4 pn5 pn6
+ mp0 mp1 mp2 mp3 mp4 mp5 mp6 mn0 mn1 mn2 mn3 mn4 mn5 mn6
+ vdd vss
xct0 lct0 ct0 code_reg_wire
xct1 lct1 ct1 code_reg_wire
xct2 lct2 ct2 code_reg_wire
xct3 lct3 ct3 code_reg_wire
xct4 lct4 ct4 code_reg_wire
xct5 lct5 ct5 code_reg_wire
xct6 lct6 ct6 code_reg_wire
xct7 lct7 ct7 code_reg_wire
xct8 lct8 ct8 code_reg_wire
xct9 lct9 ct9 code_reg_wire
xct10 lct10 ct10 code_reg_wire
xct11 lct11 ct11 code_reg_wire
xct12 lct12 ct12 code_reg_wire
xct13 lct13 ct13 code_reg_wire
xct14 lct14 ct14 code_reg_wire
xpp0 lpp0 pp0 code_reg_wire
xpp1 lpp1 pp1 code_reg_wire
xpp2 lpp2 pp2 code_reg_wire
xpp3 lpp3 pp3 code_reg_wire
xpp4 lpp4 pp4 code_reg_wire
xpp5 lpp5 pp5 code_reg_wire
xpp6 lpp6 pp6 code_reg_wire
xpn0 lpn0 pn0 code_reg_wire
xpn1 lpn1 pn1 code_reg_wire
xpn2 lpn2 pn2 code_reg_wire
xpn3 lpn3 pn3 code_reg_wire
xpn4 lpn4 pn4 code_reg_wire
xpn5 lpn5 pn5 code_reg_wire
xpn6 lpn6 pn6 code_reg_wire
xmp0 lmp0 mp0 code_reg_wire
xmp1 lmp1 mp1 code_reg_wire
xmp2 lmp2 mp2 code_reg_wire
xmp3 lmp3 mp3 code_reg_wire
xmp4 lmp4 mp4 code_reg_wire
xmp5 lmp5 mp5 code_reg_wire
xmp6 lmp6 mp6 code_reg_wire
xmn0 lmn0 mn0 code_reg_wire
xmn1 lmn1 mn1 code_reg_wire
xmn2 lmn2 mn2 code_reg_wire
xmn3 lmn3 mn3 code_reg_wire
xmn4 lmn4 mn4 code_reg_wire
xmn5 lmn5 mn5 code_reg_wire
xmn6 lmn6 mn6 code_reg_wire
.ends code_reg
