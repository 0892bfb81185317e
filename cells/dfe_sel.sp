* dfe_sel: selecting flip-flop of the loop-unrolled DFE

* master-slave flip-flop, q follows x on the rising edge of the clock
.subckt dfe_sel_msff x ckb ckd q vdd vss
* master, transparent while the clock is low
* 2 fins, on the loop path
Nmtn x ckb m1 vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nmtp x ckd m1 vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
* drives the slave pass gate and the keeper
Nm2n m2 m1 vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nm2p m2 m1 vdd vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
* keeper, on while the clock is high; 1 fin, weakest device
Nmkp1 mk1 m2 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nmkp2 m1 ckb mk1 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nmkn1 mk2 m2 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nmkn2 m1 ckd mk2 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}

* slave, transparent while the clock is high
* 2 fins, on the clock-to-q path
Nstn m2 ckd s1 vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nstp m2 ckb s1 vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
* 3 fins: drives keeper, select gate and two inverters
Nqn q s1 vss vss nmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
Nqp q s1 vdd vdd pmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
* keeper, on while the clock is low; 1 fin, weakest device
Nskp1 sk1 q vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nskp2 s1 ckd sk1 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nskn1 sk2 q vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nskn2 s1 ckb sk2 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}

Cw1 m1 vss {0.15f*wire*cscale}
Cw2 m2 vss {0.15f*wire*cscale}
Cw3 mk1 vss {0.15f*wire*cscale}
Cw4 mk2 vss {0.15f*wire*cscale}
Cw5 s1 vss {0.15f*wire*cscale}
Cw6 q vss {0.15f*wire*cscale}
Cw7 sk1 vss {0.15f*wire*cscale}
Cw8 sk2 vss {0.15f*wire*cscale}
.ends dfe_sel_msff

.subckt dfe_sel qp qm ck sel0 sel1 d vdd vss

* local clock
* 2 fins: drives four pass and keeper gates of 1 to 2 fins
Nckbn ckb ck vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nckbp ckb ck vdd vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nckdn ckd ckb vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nckdp ckd ckb vdd vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}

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
* 2 fins on the db pair, in the loop; 1 fin on the static mode inputs
Nspn1 sp db spx vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nspn2 spx fpb vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nspn3 sp fm vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nspp1 spy db vdd vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nspp2 spy fpb vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nspp3 sp fm spy vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}

* select qm: sm = (db | fm) & !fp, from d
Ndln dl db vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Ndlp dl db vdd vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nsmn1 sm dl smx vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nsmn2 smx fmb vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nsmn3 sm fp vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nsmp1 smy dl vdd vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nsmp2 smy fmb vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nsmp3 sm fp smy vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}

* mux, mb = !(qp & sp | qm & sm)
* 2 fins: light load on the slicer latches, drives one pass gate
Nmxn1 mb qp mxa vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nmxn2 mxa sp vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nmxn3 mb qm mxb vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nmxn4 mxb sm vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nmxp1 mxc qp vdd vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nmxp2 mxc sp vdd vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nmxp3 mb qm mxc vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nmxp4 mb sm mxc vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}

* flip-flop stores mb, so its q is db
Xff mb ckb ckd db vdd vss dfe_sel_msff

* output, kept off the loop
* 3 fins: two deserialiser inputs and 1 fF of wire
Ndn d db vss vss nmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
Ndp d db vdd vdd pmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}

Cw1 ckb vss {0.15f*wire*cscale}
Cw2 ckd vss {0.15f*wire*cscale}
Cw3 sel0b vss {0.15f*wire*cscale}
Cw4 sel1b vss {0.15f*wire*cscale}
Cw5 fpb vss {0.15f*wire*cscale}
Cw6 fpx vss {0.15f*wire*cscale}
Cw7 fp vss {0.15f*wire*cscale}
Cw8 fmb vss {0.15f*wire*cscale}
Cw9 fmx vss {0.15f*wire*cscale}
Cw10 fm vss {0.15f*wire*cscale}
Cw11 sp vss {0.15f*wire*cscale}
Cw12 spx vss {0.15f*wire*cscale}
Cw13 spy vss {0.15f*wire*cscale}
Cw14 dl vss {0.15f*wire*cscale}
Cw15 sm vss {0.15f*wire*cscale}
Cw16 smx vss {0.15f*wire*cscale}
Cw17 smy vss {0.15f*wire*cscale}
Cw18 mb vss {0.15f*wire*cscale}
Cw19 mxa vss {0.15f*wire*cscale}
Cw20 mxb vss {0.15f*wire*cscale}
Cw21 mxc vss {0.15f*wire*cscale}
Cw22 db vss {0.15f*wire*cscale}
.ends dfe_sel
