* trim_dac: sign-magnitude offset trim DAC into the slicer integration nodes
.subckt trim_dac code0 code1 code2 code3 code4 code5 ip in ck vbdac vdd vss

* sign inverter
* static logic at minimum size
Nsgp signb code5 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nsgn signb code5 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}

* steering enables, enp = code and not sign, enn = code and sign
* pass gates and pull-downs at minimum size keep every enable driven. Stacked gates left floating nodes that stopped the operating point at ss_cold.
Nep0n enp0 signb code0 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep0p enp0 code5 code0 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep0z enp0 code5 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen0n enn0 code5 code0 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen0p enn0 signb code0 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen0z enn0 signb vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep1n enp1 signb code1 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep1p enp1 code5 code1 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep1z enp1 code5 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen1n enn1 code5 code1 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen1p enn1 signb code1 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen1z enn1 signb vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep2n enp2 signb code2 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep2p enp2 code5 code2 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep2z enp2 code5 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen2n enn2 code5 code2 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen2p enn2 signb code2 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen2z enn2 signb vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep3n enp3 signb code3 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep3p enp3 code5 code3 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep3z enp3 code5 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen3n enn3 code5 code3 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen3p enn3 signb code3 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen3z enn3 signb vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep4n enp4 signb code4 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep4p enp4 code5 code4 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep4z enp4 code5 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen4n enn4 code5 code4 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen4p enn4 signb code4 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen4z enn4 signb vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}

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

* sign steering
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
Cw1 code0 vss {0.15f*wire*cscale}
Cw2 code1 vss {0.15f*wire*cscale}
Cw3 code2 vss {0.15f*wire*cscale}
Cw4 code3 vss {0.15f*wire*cscale}
Cw5 code4 vss {0.15f*wire*cscale}
Cw6 code5 vss {0.15f*wire*cscale}
Cw7 ip vss {0.15f*wire*cscale}
Cw8 in vss {0.15f*wire*cscale}
Cw9 ck vss {0.15f*wire*cscale}
Cw10 vbdac vss {0.15f*wire*cscale}
Cw11 signb vss {0.15f*wire*cscale}
Cw12 enp0 vss {0.15f*wire*cscale}
Cw13 enn0 vss {0.15f*wire*cscale}
Cw14 enp1 vss {0.15f*wire*cscale}
Cw15 enn1 vss {0.15f*wire*cscale}
Cw16 enp2 vss {0.15f*wire*cscale}
Cw17 enn2 vss {0.15f*wire*cscale}
Cw18 enp3 vss {0.15f*wire*cscale}
Cw19 enn3 vss {0.15f*wire*cscale}
Cw20 enp4 vss {0.15f*wire*cscale}
Cw21 enn4 vss {0.15f*wire*cscale}
Cw22 m0 vss {0.15f*wire*cscale}
Cw23 d0 vss {0.15f*wire*cscale}
Cw24 m1 vss {0.15f*wire*cscale}
Cw25 d1 vss {0.15f*wire*cscale}
Cw26 m2 vss {0.15f*wire*cscale}
Cw27 d2 vss {0.15f*wire*cscale}
Cw28 m3 vss {0.15f*wire*cscale}
Cw29 d3 vss {0.15f*wire*cscale}
Cw30 m4 vss {0.15f*wire*cscale}
Cw31 d4 vss {0.15f*wire*cscale}
Cw32 x0 vss {0.15f*wire*cscale}
Cw33 x1 vss {0.15f*wire*cscale}
Cw34 x2 vss {0.15f*wire*cscale}
Cw35 x3 vss {0.15f*wire*cscale}
Cw36 x4 vss {0.15f*wire*cscale}
.ends trim_dac
