* clk_buf: 8 GHz clock tree to the slicers (ck_s) and the flip-flops (ck_l)

.subckt clk_buf ck_in ck_s ck_l vdd vss

* shared input stages
* 3 fins: small load behind the bench's 100 ohm
Nin1n n1 ck_in vss vss nmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
Nin1p n1 ck_in vdd vdd pmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
* 8 fins: fan-out near 3 into both branches
Nin2n n2 n1 vss vss nmos_lvt l=20n nfin=8 adeo={8*1.2e-15} aseo={8*1.2e-15} pdeo={8*88n} pseo={8*88n}
Nin2p n2 n1 vdd vdd pmos_lvt l=20n nfin=8 adeo={8*1.2e-15} aseo={8*1.2e-15} pdeo={8*88n} pseo={8*88n}

* slicer branch, about 27 fF of tails, resets, DACs and wire
Ncsn n3s n2 vss vss nmos_lvt l=20n nfin=12 adeo={12*1.2e-15} aseo={12*1.2e-15} pdeo={12*88n} pseo={12*88n}
Ncsp n3s n2 vdd vdd pmos_lvt l=20n nfin=12 adeo={12*1.2e-15} aseo={12*1.2e-15} pdeo={12*88n} pseo={12*88n}
Ndsn ck_s n3s vss vss nmos_lvt l=20n nfin=40 adeo={40*1.2e-15} aseo={40*1.2e-15} pdeo={40*88n} pseo={40*88n}
Ndsp ck_s n3s vdd vdd pmos_lvt l=20n nfin=40 adeo={40*1.2e-15} aseo={40*1.2e-15} pdeo={40*88n} pseo={40*88n}

* flip-flop branch, about 17 fF of clock pins and wire, 35 fF when wire loads double
* 6 and 26 fins: 5 and 20 left ck_l at 0.05 to 0.57 V at ss_hot with doubled wire loads,
* and 8 and 32 put ck_l ahead of ck_s at ff_cold. ck_l follows ck_s by about 1 ps at ff_cold
Ncln n3l n2 vss vss nmos_lvt l=20n nfin=6 adeo={6*1.2e-15} aseo={6*1.2e-15} pdeo={6*88n} pseo={6*88n}
Nclp n3l n2 vdd vdd pmos_lvt l=20n nfin=6 adeo={6*1.2e-15} aseo={6*1.2e-15} pdeo={6*88n} pseo={6*88n}
Ndln ck_l n3l vss vss nmos_lvt l=20n nfin=26 adeo={26*1.2e-15} aseo={26*1.2e-15} pdeo={26*88n} pseo={26*88n}
Ndlp ck_l n3l vdd vdd pmos_lvt l=20n nfin=26 adeo={26*1.2e-15} aseo={26*1.2e-15} pdeo={26*88n} pseo={26*88n}

Cw1 n1 vss {0.15f*wire*cscale}
Cw2 n2 vss {0.15f*wire*cscale}
Cw3 n3s vss {0.15f*wire*cscale}
Cw4 n3l vss {0.15f*wire*cscale}
.ends clk_buf
