* dfe_sel: selecting flip-flop of the loop-unrolled DFE

* master-slave flip-flop, q follows x on the rising edge of the clock
.subckt dfe_sel_msff x ckb ck s1 q vdd vss
* master, transparent while the clock is low
* 2 fins, on the loop path
Nmtn x ckb m1 vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nmtp x ck m1 vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
* 2 fins: drives the slave pass gate and the keeper
Nm2n m2 m1 vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nm2p m2 m1 vdd vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
* keeper, on while the clock is high; 1 fin, weakest device
Nmkp1 mk1 m2 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nmkp2 m1 ckb mk1 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nmkn1 mk2 m2 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nmkn2 m1 ck mk2 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}

* slave, transparent while the clock is high
* 2 fins, on the clock-to-q path
Nstn m2 ck s1 vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nstp m2 ckb s1 vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
* 3 fins: drives keeper, select gate and two inverters
Nqn q s1 vss vss nmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
Nqp q s1 vdd vdd pmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
* keeper, on while the clock is low; 1 fin, weakest device
Nskp1 sk1 q vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nskp2 s1 ck sk1 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nskn1 sk2 q vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nskn2 s1 ckb sk2 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}

Cw1 m1 vss {0.15f*wire*cscale}
Cw2 m2 vss {0.15f*wire*cscale}
Cw3 mk1 vss {0.15f*wire*cscale}
Cw4 mk2 vss {0.15f*wire*cscale}
Cw5 sk1 vss {0.15f*wire*cscale}
Cw6 sk2 vss {0.15f*wire*cscale}
.ends dfe_sel_msff

.subckt dfe_sel qp qm ck sel0 sel1 d vdd vss loopwire=1
* loopwire scales the wire loads of the loop nodes (mb, dq, db, sp, sm) for the wire-load study

* local clock, one inverter
* The pass gates take ck itself on one side, to save an inverter of clock to q in
* the loop. Master and slave then overlap for that inverter's delay after the
* rising edge, while mb moves no sooner than the loop delay (22 ps at ff_cold).
* 2 fins: drives four pass and keeper gates of 1 to 2 fins
Nckbn ckb ck vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nckbp ckb ck vdd vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}

* mode decode, static, 1 fin
* fp forces qp (sel1 sel0 = 01), fm forces qm (10)
Ns0bn sel0b sel0 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Ns0bp sel0b sel0 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Ns1bn sel1b sel1 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Ns1bp sel1b sel1 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nfpbn1 fpb sel0 fpx vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nfpbn2 fpx sel1b vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nfpbp1 fpb sel0 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nfpbp2 fpb sel1b vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nfpn fp fpb vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nfpp fp fpb vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nfmbn1 fmb sel1 fmx vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nfmbn2 fmx sel0b vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nfmbp1 fmb sel1 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nfmbp2 fmb sel0b vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nfmn fm fmb vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nfmp fm fmb vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}

* select qp: sp = (d | fp) & !fm, from db in one gate
* 2 fins on the stack that db switches, in the loop; 1 fin on the parallel mode devices
Nspn1 sp db spx vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nspn2 spx fpb vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nspn3 sp fm vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nspp1 spy db vdd vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nspp2 spy fpb vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nspp3 sp fm spy vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}

* select qm: sm = (db | fm) & !fp, from d on the slave's storage node, sized as sp
Nsmn1 sm dq smx vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nsmn2 smx fmb vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nsmn3 sm fp vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nsmp1 smy dq vdd vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nsmp2 smy fmb vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nsmp3 sm fp smy vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}

* mux, mb = !(sp ? qp : qm), two tri-state inverters
* Select devices sit at the rails and data devices at mb, so a late slicer edge
* finds the inner node already at the rail. sm is the complement of sp.
* pmos 4 fins, nmos 2: mb rising after a falling slicer output sets the setup
* time, which is 5 ps shorter at ss_cold than with 2-fin pmos
Nmxp1 mxa sm vdd vdd pmos_lvt l=20n nfin=4 adeo={4*1.2e-15} aseo={4*1.2e-15} pdeo={4*88n} pseo={4*88n}
Nmxp2 mb qp mxa vdd pmos_lvt l=20n nfin=4 adeo={4*1.2e-15} aseo={4*1.2e-15} pdeo={4*88n} pseo={4*88n}
Nmxn2 mb qp mxb vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nmxn1 mxb sp vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nmxp3 mxc sp vdd vdd pmos_lvt l=20n nfin=4 adeo={4*1.2e-15} aseo={4*1.2e-15} pdeo={4*88n} pseo={4*88n}
Nmxp4 mb qm mxc vdd pmos_lvt l=20n nfin=4 adeo={4*1.2e-15} aseo={4*1.2e-15} pdeo={4*88n} pseo={4*88n}
Nmxn4 mb qm mxd vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nmxn3 mxd sm vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}

* flip-flop stores mb, so its q is db and its slave node dq is d
Xff mb ckb ck dq db vdd vss dfe_sel_msff

* output, kept off the loop
* 3 fins: two deserialiser inputs and 1 fF of wire
Ndn d db vss vss nmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
Ndp d db vdd vdd pmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}

Cw1 ckb vss {0.15f*wire*cscale}
Cw2 sel0b vss {0.15f*wire*cscale}
Cw3 sel1b vss {0.15f*wire*cscale}
Cw4 fpb vss {0.15f*wire*cscale}
Cw5 fpx vss {0.15f*wire*cscale}
Cw6 fp vss {0.15f*wire*cscale}
Cw7 fmb vss {0.15f*wire*cscale}
Cw8 fmx vss {0.15f*wire*cscale}
Cw9 fm vss {0.15f*wire*cscale}
Cw10 sp vss {0.15f*wire*loopwire*cscale}
Cw11 spx vss {0.15f*wire*cscale}
Cw12 spy vss {0.15f*wire*cscale}
Cw13 dq vss {0.15f*wire*loopwire*cscale}
Cw14 sm vss {0.15f*wire*loopwire*cscale}
Cw15 smx vss {0.15f*wire*cscale}
Cw16 smy vss {0.15f*wire*cscale}
Cw17 mb vss {0.15f*wire*loopwire*cscale}
Cw18 mxa vss {0.15f*wire*cscale}
Cw19 mxb vss {0.15f*wire*cscale}
Cw20 mxc vss {0.15f*wire*cscale}
Cw21 mxd vss {0.15f*wire*cscale}
Cw22 db vss {0.15f*wire*loopwire*cscale}
.ends dfe_sel
