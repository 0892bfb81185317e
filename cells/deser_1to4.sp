* deser_1to4: 1:4 deserialiser, shift register on ck_l with a parallel load as ck2g falls

* master-slave flip-flop, q follows x on the rising edge of the clock
.subckt deser_1to4_msff x ckb ckd q vdd vss
* master, transparent while the clock is low
Nmtn x ckb m1 vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nmtp x ckd m1 vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nm2n m2 m1 vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nm2p m2 m1 vdd vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
* keeper, on while the clock is high; 1 fin, weakest device
Nmkp1 mk1 m2 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nmkp2 m1 ckb mk1 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nmkn1 mk2 m2 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nmkn2 m1 ckd mk2 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}

* slave, transparent while the clock is high
Nstn m2 ckd s1 vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nstp m2 ckb s1 vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nqn q s1 vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nqp q s1 vdd vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
* keeper, on while the clock is low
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
.ends deser_1to4_msff

.subckt deser_1to4 din ck_l ck4g ck2g q0 q1 q2 q3 vdd vss

* local clock
* 3 fins: drives the pass and keeper gates of seven flip-flops
Nckbn ckb ck_l vss vss nmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
Nckbp ckb ck_l vdd vdd pmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
Nckdn ckd ckb vss vss nmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
Nckdp ckd ckb vdd vdd pmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}

* load enable, high in the cycle that ends as ck2g falls (ck2g and ck4g both high)
Nenbn1 enb ck2g enx vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nenbn2 enx ck4g vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nenbp1 enb ck2g vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nenbp2 enb ck4g vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
* 2 fins: four mux gates
Nenn en enb vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nenp en enb vdd vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}

* shift register, r0 newest
Xsr0 din ckb ckd r0 vdd vss deser_1to4_msff
Xsr1 r0 ckb ckd r1 vdd vss deser_1to4_msff
Xsr2 r1 ckb ckd r2 vdd vss deser_1to4_msff

* load stage 3: x3 = !(en ? din : q3)
Nl3n1 x3 din l3a vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl3n2 l3a en vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl3n3 x3 q3 l3b vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl3n4 l3b enb vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl3p1 l3c din vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl3p2 l3c en vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl3p3 x3 q3 l3c vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl3p4 x3 enb l3c vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Xld3 x3 ckb ckd h3 vdd vss deser_1to4_msff
Nq3n q3 h3 vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nq3p q3 h3 vdd vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}

* load stage 2: x2 = !(en ? r0 : q2)
Nl2n1 x2 r0 l2a vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl2n2 l2a en vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl2n3 x2 q2 l2b vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl2n4 l2b enb vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl2p1 l2c r0 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl2p2 l2c en vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl2p3 x2 q2 l2c vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl2p4 x2 enb l2c vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Xld2 x2 ckb ckd h2 vdd vss deser_1to4_msff
Nq2n q2 h2 vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nq2p q2 h2 vdd vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}

* load stage 1: x1 = !(en ? r1 : q1)
Nl1n1 x1 r1 l1a vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl1n2 l1a en vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl1n3 x1 q1 l1b vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl1n4 l1b enb vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl1p1 l1c r1 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl1p2 l1c en vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl1p3 x1 q1 l1c vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl1p4 x1 enb l1c vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Xld1 x1 ckb ckd h1 vdd vss deser_1to4_msff
Nq1n q1 h1 vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nq1p q1 h1 vdd vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}

* load stage 0: x0 = !(en ? r2 : q0)
Nl0n1 x0 r2 l0a vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl0n2 l0a en vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl0n3 x0 q0 l0b vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl0n4 l0b enb vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl0p1 l0c r2 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl0p2 l0c en vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl0p3 x0 q0 l0c vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nl0p4 x0 enb l0c vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Xld0 x0 ckb ckd h0 vdd vss deser_1to4_msff
Nq0n q0 h0 vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nq0p q0 h0 vdd vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}

Cw1 ckb vss {0.15f*wire*cscale}
Cw2 ckd vss {0.15f*wire*cscale}
Cw3 enb vss {0.15f*wire*cscale}
Cw4 enx vss {0.15f*wire*cscale}
Cw5 en vss {0.15f*wire*cscale}
Cw6 r0 vss {0.15f*wire*cscale}
Cw7 r1 vss {0.15f*wire*cscale}
Cw8 r2 vss {0.15f*wire*cscale}
Cw9 x3 vss {0.15f*wire*cscale}
Cw10 l3a vss {0.15f*wire*cscale}
Cw11 l3b vss {0.15f*wire*cscale}
Cw12 l3c vss {0.15f*wire*cscale}
Cw13 h3 vss {0.15f*wire*cscale}
Cw14 x2 vss {0.15f*wire*cscale}
Cw15 l2a vss {0.15f*wire*cscale}
Cw16 l2b vss {0.15f*wire*cscale}
Cw17 l2c vss {0.15f*wire*cscale}
Cw18 h2 vss {0.15f*wire*cscale}
Cw19 x1 vss {0.15f*wire*cscale}
Cw20 l1a vss {0.15f*wire*cscale}
Cw21 l1b vss {0.15f*wire*cscale}
Cw22 l1c vss {0.15f*wire*cscale}
Cw23 h1 vss {0.15f*wire*cscale}
Cw24 x0 vss {0.15f*wire*cscale}
Cw25 l0a vss {0.15f*wire*cscale}
Cw26 l0b vss {0.15f*wire*cscale}
Cw27 l0c vss {0.15f*wire*cscale}
Cw28 h0 vss {0.15f*wire*cscale}
.ends deser_1to4
