* trim_dac: offset trim DAC into the slicer integration nodes, one steering enable per bit and side
.subckt trim_dac enp0 enp1 enp2 enp3 enp4 enn0 enn1 enn2 enn3 enn4 ip in ck vbdac vdd vss
* enp and enn come decoded from the logic, so the per-bit decode gates stay out of every DAC and the lane

* weighted sinks
* two 3-fin devices in series carry 1.5 thr LSBs, for a step near 3 mV
Nsk0a d0 vbdac m0 vss nmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
Nsk0b m0 vbdac vss vss nmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
Nsk1a d1 vbdac m1 vss nmos_lvt l=20n nfin=6 adeo={6*1.2e-15} aseo={6*1.2e-15} pdeo={6*88n} pseo={6*88n}
Nsk1b m1 vbdac vss vss nmos_lvt l=20n nfin=6 adeo={6*1.2e-15} aseo={6*1.2e-15} pdeo={6*88n} pseo={6*88n}
Nsk2a d2 vbdac m2 vss nmos_lvt l=20n nfin=12 adeo={12*1.2e-15} aseo={12*1.2e-15} pdeo={12*88n} pseo={12*88n}
Nsk2b m2 vbdac vss vss nmos_lvt l=20n nfin=12 adeo={12*1.2e-15} aseo={12*1.2e-15} pdeo={12*88n} pseo={12*88n}
Nsk3a d3 vbdac m3 vss nmos_lvt l=20n nfin=24 adeo={24*1.2e-15} aseo={24*1.2e-15} pdeo={24*88n} pseo={24*88n}
Nsk3b m3 vbdac vss vss nmos_lvt l=20n nfin=24 adeo={24*1.2e-15} aseo={24*1.2e-15} pdeo={24*88n} pseo={24*88n}
Nsk4a d4 vbdac m4 vss nmos_lvt l=20n nfin=48 adeo={48*1.2e-15} aseo={48*1.2e-15} pdeo={48*88n} pseo={48*88n}
Nsk4b m4 vbdac vss vss nmos_lvt l=20n nfin=48 adeo={48*1.2e-15} aseo={48*1.2e-15} pdeo={48*88n} pseo={48*88n}

* evaluation gates
* near 1 fin per 10 uA of sink, as in thr_dac
Nck0 x0 ck d0 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nck1 x1 ck d1 vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nck2 x2 ck d2 vss nmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
Nck3 x3 ck d3 vss nmos_lvt l=20n nfin=6 adeo={6*1.2e-15} aseo={6*1.2e-15} pdeo={6*88n} pseo={6*88n}
Nck4 x4 ck d4 vss nmos_lvt l=20n nfin=12 adeo={12*1.2e-15} aseo={12*1.2e-15} pdeo={12*88n} pseo={12*88n}

* steering gates
* as in thr_dac, and idle bit nodes go without a clamp there too
Nsp0 ip enp0 x0 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nsn0 in enn0 x0 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nsp1 ip enp1 x1 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nsn1 in enn1 x1 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nsp2 ip enp2 x2 vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nsn2 in enn2 x2 vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nsp3 ip enp3 x3 vss nmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
Nsn3 in enn3 x3 vss nmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
Nsp4 ip enp4 x4 vss nmos_lvt l=20n nfin=6 adeo={6*1.2e-15} aseo={6*1.2e-15} pdeo={6*88n} pseo={6*88n}
Nsn4 in enn4 x4 vss nmos_lvt l=20n nfin=6 adeo={6*1.2e-15} aseo={6*1.2e-15} pdeo={6*88n} pseo={6*88n}

* wire loads
Cw1 ip vss {0.15f*wire*cscale}
Cw2 in vss {0.15f*wire*cscale}
Cw3 ck vss {0.15f*wire*cscale}
Cw4 vbdac vss {0.15f*wire*cscale}
Cw5 enp0 vss {0.15f*wire*cscale}
Cw6 enn0 vss {0.15f*wire*cscale}
Cw7 enp1 vss {0.15f*wire*cscale}
Cw8 enn1 vss {0.15f*wire*cscale}
Cw9 enp2 vss {0.15f*wire*cscale}
Cw10 enn2 vss {0.15f*wire*cscale}
Cw11 enp3 vss {0.15f*wire*cscale}
Cw12 enn3 vss {0.15f*wire*cscale}
Cw13 enp4 vss {0.15f*wire*cscale}
Cw14 enn4 vss {0.15f*wire*cscale}
Cw15 m0 vss {0.15f*wire*cscale}
Cw16 d0 vss {0.15f*wire*cscale}
Cw17 m1 vss {0.15f*wire*cscale}
Cw18 d1 vss {0.15f*wire*cscale}
Cw19 m2 vss {0.15f*wire*cscale}
Cw20 d2 vss {0.15f*wire*cscale}
Cw21 m3 vss {0.15f*wire*cscale}
Cw22 d3 vss {0.15f*wire*cscale}
Cw23 m4 vss {0.15f*wire*cscale}
Cw24 d4 vss {0.15f*wire*cscale}
Cw25 x0 vss {0.15f*wire*cscale}
Cw26 x1 vss {0.15f*wire*cscale}
Cw27 x2 vss {0.15f*wire*cscale}
Cw28 x3 vss {0.15f*wire*cscale}
Cw29 x4 vss {0.15f*wire*cscale}
.ends trim_dac
