* code_reg: code register bank, loads the +-h1 enables and the CTLE lines together in the slicers' reset phase

* Timing, ss_hot the slowest corner (ck_s rises 34 ps after ck_in there, ck2g 38 ps after ck_l)
* code_load leaves the logic on a word-clock edge, which is a ck2g rising edge, and is captured on the
* next ck2g rising edge, a whole 500 ps later. q1 then moves 30 to 100 ps after a ck_s rising edge, so
* the ck_s-domain flip-flop takes the rising edge one UI on through two local inverters (22 ps of setup
* at ss_hot with doubled wire loads, 29 ps of hold at ff_cold). The load pulses are timed from ce, ck_in
* through a resistor, which leads ck_s by about the register's own delay. q2 passes to a flip-flop on
* ce's rising edge and two on its falling edge, whose xor is a one-UI level that moves early in a low
* phase of ce. The enable latch takes it while ce is high and holds it through the next low phase, which
* each group's gate lets through as that group's load pulse. The lines then leave as ck_s falls and
* settle 40 ps before ck_s rises again at ss_hot, 30 ps with doubled wire loads.

* flip-flop on the rising edge of ck (ckb and ckd its local inverse and copy), q follows x
* The master has a clocked keeper, for the 250 ps high phase of ck2g and for the falling-edge flip-flops,
* whose master holds through the low phase of ck_s at the operating point. Without it the operating
* point failed gmin stepping.
.subckt code_reg_ffk x ckb ckd q qb vdd vss nw=1
* nw sets the write path, the master's second inverter and the slave's pass gate
* master, transparent while the clock is low; 1-fin gate, 500 ps to settle
Nmtn x ckb m1 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nmtp x ckd m1 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nm2n m2 m1 vss vss nmos_lvt l=20n nfin={nw} adeo={nw*1.2e-15} aseo={nw*1.2e-15} pdeo={nw*88n} pseo={nw*88n}
Nm2p m2 m1 vdd vdd pmos_lvt l=20n nfin={nw} adeo={nw*1.2e-15} aseo={nw*1.2e-15} pdeo={nw*88n} pseo={nw*88n}
Nmkp1 mk1 m2 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nmkp2 m1 ckb mk1 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nmkn1 mk2 m2 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nmkn2 m1 ckd mk2 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
* slave, transparent while the clock is high
Nstn m2 ckd qb vss nmos_lvt l=20n nfin={nw} adeo={nw*1.2e-15} aseo={nw*1.2e-15} pdeo={nw*88n} pseo={nw*88n}
Nstp m2 ckb qb vdd pmos_lvt l=20n nfin={nw} adeo={nw*1.2e-15} aseo={nw*1.2e-15} pdeo={nw*88n} pseo={nw*88n}
Nqn q qb vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nqp q qb vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nskp1 sk1 q vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nskp2 qb ckd sk1 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nskn1 sk2 q vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nskn2 qb ckb sk2 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Cw1 m1 vss {0.15f*wire*cscale}
Cw2 m2 vss {0.15f*wire*cscale}
Cw3 qb vss {0.15f*wire*cscale}
Cw4 q vss {0.15f*wire*cscale}
Cw5 mk1 vss {0.15f*wire*cscale}
Cw6 mk2 vss {0.15f*wire*cscale}
Cw7 sk1 vss {0.15f*wire*cscale}
Cw8 sk2 vss {0.15f*wire*cscale}
.ends code_reg_ffk

* the same without the master keeper, on the rising edge of ck_s, whose high phase lasts 62.5 ps
.subckt code_reg_ff x ckb ckd q qb vdd vss nw=1
Nmtn x ckb m1 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nmtp x ckd m1 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nm2n m2 m1 vss vss nmos_lvt l=20n nfin={nw} adeo={nw*1.2e-15} aseo={nw*1.2e-15} pdeo={nw*88n} pseo={nw*88n}
Nm2p m2 m1 vdd vdd pmos_lvt l=20n nfin={nw} adeo={nw*1.2e-15} aseo={nw*1.2e-15} pdeo={nw*88n} pseo={nw*88n}
Nstn m2 ckd qb vss nmos_lvt l=20n nfin={nw} adeo={nw*1.2e-15} aseo={nw*1.2e-15} pdeo={nw*88n} pseo={nw*88n}
Nstp m2 ckb qb vdd pmos_lvt l=20n nfin={nw} adeo={nw*1.2e-15} aseo={nw*1.2e-15} pdeo={nw*88n} pseo={nw*88n}
Nqn q qb vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nqp q qb vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nskp1 sk1 q vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nskp2 qb ckd sk1 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nskn1 sk2 q vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nskn2 qb ckb sk2 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Cw1 m1 vss {0.15f*wire*cscale}
Cw2 m2 vss {0.15f*wire*cscale}
Cw3 qb vss {0.15f*wire*cscale}
Cw4 q vss {0.15f*wire*cscale}
Cw5 sk1 vss {0.15f*wire*cscale}
Cw6 sk2 vss {0.15f*wire*cscale}
.ends code_reg_ff

* line latch, transparent while g is high; the output follows d
* A resistor from the output back to the storage node keeps the state; two inverters then give d's own
* polarity. The 2-fin pass gate writes against it at a ratio near 20, and it pulls the node back from a
* kick of d through the closed gate in about 30 ps.
.subckt code_reg_line d g gb q vdd vss nf=3
Npn d g s vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Npp d gb s vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
* 5 fins into a driver of up to 9
Nin sb s vss vss nmos_lvt l=20n nfin=5 adeo={5*1.2e-15} aseo={5*1.2e-15} pdeo={5*88n} pseo={5*88n}
Nip sb s vdd vdd pmos_lvt l=20n nfin=5 adeo={5*1.2e-15} aseo={5*1.2e-15} pdeo={5*88n} pseo={5*88n}
* driver sized to its line by the instance
Ndn q sb vss vss nmos_lvt l=20n nfin={nf} adeo={nf*1.2e-15} aseo={nf*1.2e-15} pdeo={nf*88n} pseo={nf*88n}
Ndp q sb vdd vdd pmos_lvt l=20n nfin={nf} adeo={nf*1.2e-15} aseo={nf*1.2e-15} pdeo={nf*88n} pseo={nf*88n}
Rk q s {100k*rscale}
Cw1 s vss {0.15f*wire*cscale}
Cw2 sb vss {0.15f*wire*cscale}
.ends code_reg_line

* CTLE line latch, the same storage with a 1-fin driver into a resistor
* 30 kohm into the four 18-fin switch gates of one unit (about 6 fF with wire) gives a 10-90 % edge near 0.5 ns
.subckt code_reg_slow d g gb t vdd vss
Npn d g s vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Npp d gb s vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nin sb s vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nip sb s vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Ndn q sb vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Ndp q sb vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Rk q s {50k*rscale}
Rt q t {30k*rscale}
Cw1 s vss {0.15f*wire*cscale}
Cw2 sb vss {0.15f*wire*cscale}
Cw3 q vss {0.15f*wire*cscale}
.ends code_reg_slow

.subckt code_reg code_load ck_in ck2g ck_s
+ lct0 lct1 lct2 lct3 lct4 lct5 lct6 lct7 lct8 lct9 lct10 lct11 lct12 lct13 lct14
+ lpp0 lpp1 lpp2 lpp3 lpp4 lpp5 lpp6 lpn0 lpn1 lpn2 lpn3 lpn4 lpn5 lpn6
+ lmp0 lmp1 lmp2 lmp3 lmp4 lmp5 lmp6 lmn0 lmn1 lmn2 lmn3 lmn4 lmn5 lmn6
+ ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14
+ pp0 pp1 pp2 pp3 pp4 pp5 pp6 pn0 pn1 pn2 pn3 pn4 pn5 pn6
+ mp0 mp1 mp2 mp3 mp4 mp5 mp6 mn0 mn1 mn2 mn3 mn4 mn5 mn6
+ vdd vss

* local clocks
* 1 fin: one flip-flop, so code_reg adds little to ck_s
Ncbn csb ck_s vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Ncbp csb ck_s vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Ncdn csd csb vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Ncdp csd csb vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
* early copy of ck_s for the load pulses: ck_in itself, through a resistor
* ck_s follows ck_in by four heavily loaded stages (22 to 41 ps over the corners), about what the gate,
* pass gate, inverter and driver below take, so the lines leave as ck_s falls and have the low phase to
* settle and to charge the steering nodes they switch on. Two inverters in place of the resistor left
* 1.7 ps of margin at ss_hot, because small devices slow down more there than the buffer. With 3 kohm
* the lines left right at ck_s's falling edge at ff_cold and ss_hot; 8 kohm into the 2 fF of gates
* holds them a few ps after it. The gates add 0.1 ps to ck_in behind the bench's 100 ohm.
Rce ck_in ce {8k*rscale}
* 2 fins: local copies for two flip-flops and the enable latch
Nceb1 ceb ce vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nceb2 ceb ce vdd vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nced1 ced ceb vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nced2 ced ceb vdd vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
* 1 fin: one flip-flop
N2bn c2b ck2g vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
N2bp c2b ck2g vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
N2dn c2d c2b vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
N2dp c2d c2b vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}

* code_load into the ck_s domain, then into that of the early clock
* ce rises 22 to 41 ps ahead of ck_s, and q2 moves 30 to 55 ps after ck_s rises, so the flip-flop on
* the next rising edge of ce has 29 ps of setup or more and ce's falling edge is never near q2.
xcap code_load c2b c2d q1 q1b vdd vss code_reg_ffk
xsync q1 csb csd q2 q2b vdd vss code_reg_ff
* 2-fin write paths from here on: q4b drives the xor and q's inverter, about 6 fins, and with 1 fin it
* was still at 0.48 V when ce rose at ss_hot with doubled wire loads
xearly q2 ceb ced q3 q3b vdd vss code_reg_ff nw=2
* falling edge of ce: clock pins swapped
xfall1 q3 ced ceb q4 q4b vdd vss code_reg_ffk nw=2
xfall2 q4 ced ceb q5 q5b vdd vss code_reg_ffk nw=2

* toggle to a one-UI level, x = q4 xor q5, moving early in a low phase of ce
* 2 fins: at 1 fin x rose 35 ps after q4 at ss_hot, late in the enable latch's open phase
Nxn1 x q4 xa vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nxn2 xa q5 vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nxn3 x q4b xb vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nxn4 xb q5b vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nxp1 xc q4 vdd vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nxp2 xc q5 vdd vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nxp3 x q4b xc vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nxp4 x q5b xc vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}

* enable latch, transparent while ce is high, so the gates below see a level through each low phase of ce
* The pass gate takes ce itself to close as ce falls, as the gates open; x moves no sooner than a
* flip-flop's clock to q after that edge. 2 fins: at 1 fin the latch reached only 0.364 V against its
* loop at ss_hot with doubled wire loads.
Nlen x ce ea vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nlep x ceb ea vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
* light storage loop, so that it settles before ce falls even when x arrives late in the high phase
Nl1n el ea vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl1p el ea vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl2n eq el vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl2p eq el vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Rle eq ea {100k*rscale}
* 3 fins: the gate inputs of all three groups
Nl3n eab ea vss vss nmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
Nl3p eab ea vdd vdd pmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}

* load pulses, g = ce low and the latched enable, one gate a group
* 8-fin pmos stack with the clock next to the output, so the precharged middle node makes the rising
* edge fast; g drives 14 2-fin pass gates and the gb inverter
Ngp1 gpa eab vdd vdd pmos_lvt l=20n nfin=8 adeo={8*1.2e-15} aseo={8*1.2e-15} pdeo={8*88n} pseo={8*88n}
Ngp2 gp ce gpa vdd pmos_lvt l=20n nfin=8 adeo={8*1.2e-15} aseo={8*1.2e-15} pdeo={8*88n} pseo={8*88n}
Ngp3 gp ce vss vss nmos_lvt l=20n nfin=4 adeo={4*1.2e-15} aseo={4*1.2e-15} pdeo={4*88n} pseo={4*88n}
Ngp4 gp eab vss vss nmos_lvt l=20n nfin=4 adeo={4*1.2e-15} aseo={4*1.2e-15} pdeo={4*88n} pseo={4*88n}
Ngp5 gpb gp vss vss nmos_lvt l=20n nfin=4 adeo={4*1.2e-15} aseo={4*1.2e-15} pdeo={4*88n} pseo={4*88n}
Ngp6 gpb gp vdd vdd pmos_lvt l=20n nfin=4 adeo={4*1.2e-15} aseo={4*1.2e-15} pdeo={4*88n} pseo={4*88n}
Ngm1 gma eab vdd vdd pmos_lvt l=20n nfin=8 adeo={8*1.2e-15} aseo={8*1.2e-15} pdeo={8*88n} pseo={8*88n}
Ngm2 gm ce gma vdd pmos_lvt l=20n nfin=8 adeo={8*1.2e-15} aseo={8*1.2e-15} pdeo={8*88n} pseo={8*88n}
Ngm3 gm ce vss vss nmos_lvt l=20n nfin=4 adeo={4*1.2e-15} aseo={4*1.2e-15} pdeo={4*88n} pseo={4*88n}
Ngm4 gm eab vss vss nmos_lvt l=20n nfin=4 adeo={4*1.2e-15} aseo={4*1.2e-15} pdeo={4*88n} pseo={4*88n}
Ngm5 gmb gm vss vss nmos_lvt l=20n nfin=4 adeo={4*1.2e-15} aseo={4*1.2e-15} pdeo={4*88n} pseo={4*88n}
Ngm6 gmb gm vdd vdd pmos_lvt l=20n nfin=4 adeo={4*1.2e-15} aseo={4*1.2e-15} pdeo={4*88n} pseo={4*88n}
* the CTLE lines are slow anyway, 2 and 1 fins
Ngc1 gca eab vdd vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Ngc2 gc ce gca vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Ngc3 gc ce vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Ngc4 gc eab vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Ngc5 gcb gc vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Ngc6 gcb gc vdd vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}

* +h1 enables
* drivers for 1 fF of wire and a steering gate of 1 to 16 fins, so that every line lands within 5 ps
* 6 to 9 fins: with 3 to 6 a bit switched on settled 18 ps before ck_s rose at ss_hot with doubled wire
* loads, too late for its steering node, and the first decision after 16 to 15 and 64 to 63 went wrong
xpp0 lpp0 gp gpb pp0 vdd vss code_reg_line nf=6
xpp1 lpp1 gp gpb pp1 vdd vss code_reg_line nf=6
xpp2 lpp2 gp gpb pp2 vdd vss code_reg_line nf=6
xpp3 lpp3 gp gpb pp3 vdd vss code_reg_line nf=6
xpp4 lpp4 gp gpb pp4 vdd vss code_reg_line nf=7
xpp5 lpp5 gp gpb pp5 vdd vss code_reg_line nf=8
xpp6 lpp6 gp gpb pp6 vdd vss code_reg_line nf=9
xpn0 lpn0 gp gpb pn0 vdd vss code_reg_line nf=6
xpn1 lpn1 gp gpb pn1 vdd vss code_reg_line nf=6
xpn2 lpn2 gp gpb pn2 vdd vss code_reg_line nf=6
xpn3 lpn3 gp gpb pn3 vdd vss code_reg_line nf=6
xpn4 lpn4 gp gpb pn4 vdd vss code_reg_line nf=7
xpn5 lpn5 gp gpb pn5 vdd vss code_reg_line nf=8
xpn6 lpn6 gp gpb pn6 vdd vss code_reg_line nf=9

* -h1 enables, the same
xmp0 lmp0 gm gmb mp0 vdd vss code_reg_line nf=6
xmp1 lmp1 gm gmb mp1 vdd vss code_reg_line nf=6
xmp2 lmp2 gm gmb mp2 vdd vss code_reg_line nf=6
xmp3 lmp3 gm gmb mp3 vdd vss code_reg_line nf=6
xmp4 lmp4 gm gmb mp4 vdd vss code_reg_line nf=7
xmp5 lmp5 gm gmb mp5 vdd vss code_reg_line nf=8
xmp6 lmp6 gm gmb mp6 vdd vss code_reg_line nf=9
xmn0 lmn0 gm gmb mn0 vdd vss code_reg_line nf=6
xmn1 lmn1 gm gmb mn1 vdd vss code_reg_line nf=6
xmn2 lmn2 gm gmb mn2 vdd vss code_reg_line nf=6
xmn3 lmn3 gm gmb mn3 vdd vss code_reg_line nf=6
xmn4 lmn4 gm gmb mn4 vdd vss code_reg_line nf=7
xmn5 lmn5 gm gmb mn5 vdd vss code_reg_line nf=8
xmn6 lmn6 gm gmb mn6 vdd vss code_reg_line nf=9

* CTLE thermometer lines
xct0 lct0 gc gcb ct0 vdd vss code_reg_slow
xct1 lct1 gc gcb ct1 vdd vss code_reg_slow
xct2 lct2 gc gcb ct2 vdd vss code_reg_slow
xct3 lct3 gc gcb ct3 vdd vss code_reg_slow
xct4 lct4 gc gcb ct4 vdd vss code_reg_slow
xct5 lct5 gc gcb ct5 vdd vss code_reg_slow
xct6 lct6 gc gcb ct6 vdd vss code_reg_slow
xct7 lct7 gc gcb ct7 vdd vss code_reg_slow
xct8 lct8 gc gcb ct8 vdd vss code_reg_slow
xct9 lct9 gc gcb ct9 vdd vss code_reg_slow
xct10 lct10 gc gcb ct10 vdd vss code_reg_slow
xct11 lct11 gc gcb ct11 vdd vss code_reg_slow
xct12 lct12 gc gcb ct12 vdd vss code_reg_slow
xct13 lct13 gc gcb ct13 vdd vss code_reg_slow
xct14 lct14 gc gcb ct14 vdd vss code_reg_slow

* wire loads
Cw1 code_load vss {0.15f*wire*cscale}
Cwe1 ck_in vss {0.15f*wire*cscale}
Cwe2 ce vss {0.15f*wire*cscale}
Cwe3 ceb vss {0.15f*wire*cscale}
Cwe4 ced vss {0.15f*wire*cscale}
Cwe5 q5 vss {0.15f*wire*cscale}
Cwe7 el vss {0.15f*wire*cscale}
Cwe6 q5b vss {0.15f*wire*cscale}
Cw2 ck2g vss {0.15f*wire*cscale}
Cw3 ck_s vss {0.15f*wire*cscale}
Cw4 csb vss {0.15f*wire*cscale}
Cw5 csd vss {0.15f*wire*cscale}
Cw6 c2b vss {0.15f*wire*cscale}
Cw7 c2d vss {0.15f*wire*cscale}
Cw8 q1 vss {0.15f*wire*cscale}
Cw9 q1b vss {0.15f*wire*cscale}
Cw10 q2 vss {0.15f*wire*cscale}
Cw11 q2b vss {0.15f*wire*cscale}
Cw12 q3 vss {0.15f*wire*cscale}
Cw13 q3b vss {0.15f*wire*cscale}
Cw14 q4 vss {0.15f*wire*cscale}
Cw15 q4b vss {0.15f*wire*cscale}
Cw16 x vss {0.15f*wire*cscale}
Cw17 xa vss {0.15f*wire*cscale}
Cw18 xb vss {0.15f*wire*cscale}
Cw19 xc vss {0.15f*wire*cscale}
Cw20 ea vss {0.15f*wire*cscale}
Cw21 eab vss {0.15f*wire*cscale}
Cw22 eq vss {0.15f*wire*cscale}
Cw23 gpa vss {0.15f*wire*cscale}
Cw24 gp vss {0.15f*wire*cscale}
Cw25 gpb vss {0.15f*wire*cscale}
Cw26 gma vss {0.15f*wire*cscale}
Cw27 gm vss {0.15f*wire*cscale}
Cw28 gmb vss {0.15f*wire*cscale}
Cw29 gca vss {0.15f*wire*cscale}
Cw30 gc vss {0.15f*wire*cscale}
Cw31 gcb vss {0.15f*wire*cscale}
Cw32 lct0 vss {0.15f*wire*cscale}
Cw33 lct1 vss {0.15f*wire*cscale}
Cw34 lct2 vss {0.15f*wire*cscale}
Cw35 lct3 vss {0.15f*wire*cscale}
Cw36 lct4 vss {0.15f*wire*cscale}
Cw37 lct5 vss {0.15f*wire*cscale}
Cw38 lct6 vss {0.15f*wire*cscale}
Cw39 lct7 vss {0.15f*wire*cscale}
Cw40 lct8 vss {0.15f*wire*cscale}
Cw41 lct9 vss {0.15f*wire*cscale}
Cw42 lct10 vss {0.15f*wire*cscale}
Cw43 lct11 vss {0.15f*wire*cscale}
Cw44 lct12 vss {0.15f*wire*cscale}
Cw45 lct13 vss {0.15f*wire*cscale}
Cw46 lct14 vss {0.15f*wire*cscale}
Cw47 lpp0 vss {0.15f*wire*cscale}
Cw48 lpp1 vss {0.15f*wire*cscale}
Cw49 lpp2 vss {0.15f*wire*cscale}
Cw50 lpp3 vss {0.15f*wire*cscale}
Cw51 lpp4 vss {0.15f*wire*cscale}
Cw52 lpp5 vss {0.15f*wire*cscale}
Cw53 lpp6 vss {0.15f*wire*cscale}
Cw54 lpn0 vss {0.15f*wire*cscale}
Cw55 lpn1 vss {0.15f*wire*cscale}
Cw56 lpn2 vss {0.15f*wire*cscale}
Cw57 lpn3 vss {0.15f*wire*cscale}
Cw58 lpn4 vss {0.15f*wire*cscale}
Cw59 lpn5 vss {0.15f*wire*cscale}
Cw60 lpn6 vss {0.15f*wire*cscale}
Cw61 lmp0 vss {0.15f*wire*cscale}
Cw62 lmp1 vss {0.15f*wire*cscale}
Cw63 lmp2 vss {0.15f*wire*cscale}
Cw64 lmp3 vss {0.15f*wire*cscale}
Cw65 lmp4 vss {0.15f*wire*cscale}
Cw66 lmp5 vss {0.15f*wire*cscale}
Cw67 lmp6 vss {0.15f*wire*cscale}
Cw68 lmn0 vss {0.15f*wire*cscale}
Cw69 lmn1 vss {0.15f*wire*cscale}
Cw70 lmn2 vss {0.15f*wire*cscale}
Cw71 lmn3 vss {0.15f*wire*cscale}
Cw72 lmn4 vss {0.15f*wire*cscale}
Cw73 lmn5 vss {0.15f*wire*cscale}
Cw74 lmn6 vss {0.15f*wire*cscale}
Cw75 ct0 vss {0.15f*wire*cscale}
Cw76 ct1 vss {0.15f*wire*cscale}
Cw77 ct2 vss {0.15f*wire*cscale}
Cw78 ct3 vss {0.15f*wire*cscale}
Cw79 ct4 vss {0.15f*wire*cscale}
Cw80 ct5 vss {0.15f*wire*cscale}
Cw81 ct6 vss {0.15f*wire*cscale}
Cw82 ct7 vss {0.15f*wire*cscale}
Cw83 ct8 vss {0.15f*wire*cscale}
Cw84 ct9 vss {0.15f*wire*cscale}
Cw85 ct10 vss {0.15f*wire*cscale}
Cw86 ct11 vss {0.15f*wire*cscale}
Cw87 ct12 vss {0.15f*wire*cscale}
Cw88 ct13 vss {0.15f*wire*cscale}
Cw89 ct14 vss {0.15f*wire*cscale}
Cw90 pp0 vss {0.15f*wire*cscale}
Cw91 pp1 vss {0.15f*wire*cscale}
Cw92 pp2 vss {0.15f*wire*cscale}
Cw93 pp3 vss {0.15f*wire*cscale}
Cw94 pp4 vss {0.15f*wire*cscale}
Cw95 pp5 vss {0.15f*wire*cscale}
Cw96 pp6 vss {0.15f*wire*cscale}
Cw97 pn0 vss {0.15f*wire*cscale}
Cw98 pn1 vss {0.15f*wire*cscale}
Cw99 pn2 vss {0.15f*wire*cscale}
Cw100 pn3 vss {0.15f*wire*cscale}
Cw101 pn4 vss {0.15f*wire*cscale}
Cw102 pn5 vss {0.15f*wire*cscale}
Cw103 pn6 vss {0.15f*wire*cscale}
Cw104 mp0 vss {0.15f*wire*cscale}
Cw105 mp1 vss {0.15f*wire*cscale}
Cw106 mp2 vss {0.15f*wire*cscale}
Cw107 mp3 vss {0.15f*wire*cscale}
Cw108 mp4 vss {0.15f*wire*cscale}
Cw109 mp5 vss {0.15f*wire*cscale}
Cw110 mp6 vss {0.15f*wire*cscale}
Cw111 mn0 vss {0.15f*wire*cscale}
Cw112 mn1 vss {0.15f*wire*cscale}
Cw113 mn2 vss {0.15f*wire*cscale}
Cw114 mn3 vss {0.15f*wire*cscale}
Cw115 mn4 vss {0.15f*wire*cscale}
Cw116 mn5 vss {0.15f*wire*cscale}
Cw117 mn6 vss {0.15f*wire*cscale}
.ends code_reg
