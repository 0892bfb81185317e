* deser_1to4: 1:4 deserialiser, shift register on ck_l and a parallel load as ck2g falls

* master-slave flip-flop, q follows x on the rising edge of the clock
* The master has no keeper: it holds only while the clock is high, which is
* 62.5 ps at a time and never at the operating point, since the bench clock starts low.
.subckt deser_1to4_msff x ckb ckd q vdd vss
* master, transparent while the clock is low; 1 fin, a whole cycle to settle
Nmtn x ckb m1 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nmtp x ckd m1 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nm2n m2 m1 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nm2p m2 m1 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
* slave, transparent while the clock is high; 1 fin
Nstn m2 ckd s1 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nstp m2 ckb s1 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
* 2 fins: next stage, mux and about 2 fF of output load
Nqn q s1 vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nqp q s1 vdd vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
* keeper, on while the clock is low; 1 fin, weakest device
Nskp1 sk1 q vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nskp2 s1 ckd sk1 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nskn1 sk2 q vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nskn2 s1 ckb sk2 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Cw1 m1 vss {0.15f*wire*cscale}
Cw2 m2 vss {0.15f*wire*cscale}
Cw3 s1 vss {0.15f*wire*cscale}
Cw4 sk1 vss {0.15f*wire*cscale}
Cw5 sk2 vss {0.15f*wire*cscale}
.ends deser_1to4_msff

.subckt deser_1to4 din ck_l ck4g ck2g q0 q1 q2 q3 vdd vss

* local clock
* 3 fins: drives the pass gates of seven flip-flops
Nckbn ckb ck_l vss vss nmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
Nckbp ckb ck_l vdd vdd pmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
Nckdn ckd ckb vss vss nmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
Nckdp ckd ckb vdd vdd pmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}

* load enable, high in the cycle that ends as ck2g falls (ck2g and ck4g both high)
* en must rise well inside the cycle, since the load is taken at its end. With
* 1-fin gates en came 120 ps after ck_l at ss_hot with doubled wire loads.
* 2 fins: the nand
Nenbn1 enb ck2g enx vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nenbn2 enx ck4g vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nenbp1 enb ck2g vdd vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nenbp2 enb ck4g vdd vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
* 3 fins: eight pass gates of 1 fin
Nenn en enb vss vss nmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
Nenp en enb vdd vdd pmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}

* shift register, r0 newest
Xsr0 din ckb ckd r0 vdd vss deser_1to4_msff
Xsr1 r0 ckb ckd r1 vdd vss deser_1to4_msff
Xsr2 r1 ckb ckd r2 vdd vss deser_1to4_msff

* parallel load: each output reloads itself until en, then takes din, r0, r1, r2
* 1-fin pass gates, a whole cycle to settle
Nl3nn x3 en din vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl3np x3 enb din vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl3hn x3 enb q3 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl3hp x3 en q3 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Xld3 x3 ckb ckd q3 vdd vss deser_1to4_msff

Nl2nn x2 en r0 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl2np x2 enb r0 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl2hn x2 enb q2 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl2hp x2 en q2 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Xld2 x2 ckb ckd q2 vdd vss deser_1to4_msff

Nl1nn x1 en r1 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl1np x1 enb r1 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl1hn x1 enb q1 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl1hp x1 en q1 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Xld1 x1 ckb ckd q1 vdd vss deser_1to4_msff

Nl0nn x0 en r2 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl0np x0 enb r2 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl0hn x0 enb q0 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl0hp x0 en q0 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Xld0 x0 ckb ckd q0 vdd vss deser_1to4_msff

Cw1 ckb vss {0.15f*wire*cscale}
Cw2 ckd vss {0.15f*wire*cscale}
Cw3 enb vss {0.15f*wire*cscale}
Cw4 enx vss {0.15f*wire*cscale}
Cw5 en vss {0.15f*wire*cscale}
Cw6 r0 vss {0.15f*wire*cscale}
Cw7 r1 vss {0.15f*wire*cscale}
Cw8 r2 vss {0.15f*wire*cscale}
Cw9 x3 vss {0.15f*wire*cscale}
Cw10 x2 vss {0.15f*wire*cscale}
Cw11 x1 vss {0.15f*wire*cscale}
Cw12 x0 vss {0.15f*wire*cscale}
.ends deser_1to4
