* clk_div: divide ck_l by 2 (ck4g) and by 4 (ck2g), synchronous

* master-slave flip-flop, q follows x on the rising edge of the clock
* The master has no keeper: it holds only while the clock is high, which is
* 62.5 ps at a time and never at the operating point, since the bench clock starts low.
.subckt clk_div_msff x ckb ckd q vdd vss
* master, transparent while the clock is low; 1-fin gate, a whole cycle to settle
Nmtn x ckb m1 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nmtp x ckd m1 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
* 2 fins from here to s1: s1 carries the 3-fin q inverter and the keeper, and with 1 fin the
* outputs came 62 ps after ck_l at ss_hot with doubled wire loads, half a UI
Nm2n m2 m1 vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nm2p m2 m1 vdd vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
* slave, transparent while the clock is high
Nstn m2 ckd s1 vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nstp m2 ckb s1 vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
* 3 fins: next stage, xor and about 2 fF of output load, on the enable path
Nqn q s1 vss vss nmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
Nqp q s1 vdd vdd pmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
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
.ends clk_div_msff

.subckt clk_div ck_l ck4g ck2g vdd vss

* local clock
* 4 fins: drives the pass gates of two flip-flops, and starts the deserialiser's load enable
Nckbn ckb ck_l vss vss nmos_lvt l=20n nfin=4 adeo={4*1.2e-15} aseo={4*1.2e-15} pdeo={4*88n} pseo={4*88n}
Nckbp ckb ck_l vdd vdd pmos_lvt l=20n nfin=4 adeo={4*1.2e-15} aseo={4*1.2e-15} pdeo={4*88n} pseo={4*88n}
Nckdn ckd ckb vss vss nmos_lvt l=20n nfin=4 adeo={4*1.2e-15} aseo={4*1.2e-15} pdeo={4*88n} pseo={4*88n}
Nckdp ckd ckb vdd vdd pmos_lvt l=20n nfin=4 adeo={4*1.2e-15} aseo={4*1.2e-15} pdeo={4*88n} pseo={4*88n}

* divide by 2: toggles on every edge
Xffa qab ckb ckd qa vdd vss clk_div_msff
* 4 fins: flip-flop input, the xor and the 8-fin output stage
Nqabn qab qa vss vss nmos_lvt l=20n nfin=4 adeo={4*1.2e-15} aseo={4*1.2e-15} pdeo={4*88n} pseo={4*88n}
Nqabp qab qa vdd vdd pmos_lvt l=20n nfin=4 adeo={4*1.2e-15} aseo={4*1.2e-15} pdeo={4*88n} pseo={4*88n}

* divide by 4: toggles when qa is high, xb = qa ^ qb = !(qa & qb | qab & qbb)
* 1 fin: off the critical path, 125 ps to settle
Nxn1 xb qa xba vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nxn2 xba qb vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nxn3 xb qab xbb vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nxn4 xbb qbb vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nxp1 xbc qa vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nxp2 xbc qb vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nxp3 xb qab xbc vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nxp4 xb qbb xbc vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Xffb xb ckb ckd qb vdd vss clk_div_msff
* 4 fins: the xor and the 8-fin output stage
Nqbbn qbb qb vss vss nmos_lvt l=20n nfin=4 adeo={4*1.2e-15} aseo={4*1.2e-15} pdeo={4*88n} pseo={4*88n}
Nqbbp qbb qb vdd vdd pmos_lvt l=20n nfin=4 adeo={4*1.2e-15} aseo={4*1.2e-15} pdeo={4*88n} pseo={4*88n}

* outputs, equal paths so that ck4g and ck2g switch together
* 8 fins: both deserialisers' enable gates, the logic's clock pin and code_reg behind their wire; at 4
* fins ck2g took 16 ps of its 62 after ck_l at ss_hot with doubled wire loads
Nc4n ck4g qab vss vss nmos_lvt l=20n nfin=8 adeo={8*1.2e-15} aseo={8*1.2e-15} pdeo={8*88n} pseo={8*88n}
Nc4p ck4g qab vdd vdd pmos_lvt l=20n nfin=8 adeo={8*1.2e-15} aseo={8*1.2e-15} pdeo={8*88n} pseo={8*88n}
Nc2n ck2g qbb vss vss nmos_lvt l=20n nfin=8 adeo={8*1.2e-15} aseo={8*1.2e-15} pdeo={8*88n} pseo={8*88n}
Nc2p ck2g qbb vdd vdd pmos_lvt l=20n nfin=8 adeo={8*1.2e-15} aseo={8*1.2e-15} pdeo={8*88n} pseo={8*88n}

Cw1 ckb vss {0.15f*wire*cscale}
Cw2 ckd vss {0.15f*wire*cscale}
Cw3 qa vss {0.15f*wire*cscale}
Cw4 qab vss {0.15f*wire*cscale}
Cw5 xb vss {0.15f*wire*cscale}
Cw6 xba vss {0.15f*wire*cscale}
Cw7 xbb vss {0.15f*wire*cscale}
Cw8 xbc vss {0.15f*wire*cscale}
Cw9 qb vss {0.15f*wire*cscale}
Cw10 qbb vss {0.15f*wire*cscale}
.ends clk_div
