* thr_dac: sign-magnitude threshold DAC into the slicer integration nodes
.subckt thr_dac code0 code1 code2 code3 code4 code5 code6 code7 ip in ck vbdac vdd vss

* sign inverter
* static logic at minimum size
Nsgp signb code7 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nsgn signb code7 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}

* steering enables, enp = code and not sign, enn = code and sign
* pass gates and pull-downs keep every enable driven. Stacked gates left floating nodes that stopped the operating point at ss_cold.
* Bits 5 and 6 use 2 fins throughout: at 1 fin their steering gates sagged as the switch node fell, and
* bit 6 came out about 10 % weak. Pass gates and pull-downs stay equal, because 4-fin pass gates against
* 1-fin pull-downs kicked the two idle enables apart and gave 1.5 mV of offset that flipped with the sign
Nep0n enp0 signb code0 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep0p enp0 code7 code0 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep0z enp0 code7 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen0n enn0 code7 code0 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen0p enn0 signb code0 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen0z enn0 signb vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep1n enp1 signb code1 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep1p enp1 code7 code1 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep1z enp1 code7 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen1n enn1 code7 code1 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen1p enn1 signb code1 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen1z enn1 signb vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep2n enp2 signb code2 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep2p enp2 code7 code2 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep2z enp2 code7 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen2n enn2 code7 code2 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen2p enn2 signb code2 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen2z enn2 signb vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep3n enp3 signb code3 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep3p enp3 code7 code3 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep3z enp3 code7 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen3n enn3 code7 code3 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen3p enn3 signb code3 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen3z enn3 signb vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep4n enp4 signb code4 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep4p enp4 code7 code4 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep4z enp4 code7 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen4n enn4 code7 code4 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen4p enn4 signb code4 vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen4z enn4 signb vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep5n enp5 signb code5 vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nep5p enp5 code7 code5 vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nep5z enp5 code7 vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nen5n enn5 code7 code5 vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nen5p enn5 signb code5 vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nen5z enn5 signb vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nep6n enp6 signb code6 vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nep6p enp6 code7 code6 vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nep6z enp6 code7 vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nen6n enn6 code7 code6 vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nen6p enn6 signb code6 vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nen6z enn6 signb vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}

* weighted sinks
* 1 fin from vbdac is the unit, near 1.8 uA at tt from lane_bias's replica. Bits 5 and 6 carry 2 and
* 5 fins over binary because a switched bit's own nodes take a share of its charge that does not scale
* with the bit, and at ss_cold the 63 to 64 carry went backwards with binary sinks
Nsk0 d0 vbdac vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nsk1 d1 vbdac vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nsk2 d2 vbdac vss vss nmos_lvt l=20n nfin=4 adeo={4*1.2e-15} aseo={4*1.2e-15} pdeo={4*88n} pseo={4*88n}
Nsk3 d3 vbdac vss vss nmos_lvt l=20n nfin=8 adeo={8*1.2e-15} aseo={8*1.2e-15} pdeo={8*88n} pseo={8*88n}
Nsk4 d4 vbdac vss vss nmos_lvt l=20n nfin=16 adeo={16*1.2e-15} aseo={16*1.2e-15} pdeo={16*88n} pseo={16*88n}
Nsk5 d5 vbdac vss vss nmos_lvt l=20n nfin=34 adeo={34*1.2e-15} aseo={34*1.2e-15} pdeo={34*88n} pseo={34*88n}
Nsk6 d6 vbdac vss vss nmos_lvt l=20n nfin=69 adeo={69*1.2e-15} aseo={69*1.2e-15} pdeo={69*88n} pseo={69*88n}

* evaluation gates
* 1 fin per 2 sink fins from bit 3 up, 1 and 2 fins in bits 0 and 1. They set the current while ck is still rising, so trim_dac keeps the same ratio
Nck0 x0 ck d0 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nck1 x1 ck d1 vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nck2 x2 ck d2 vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nck3 x3 ck d3 vss nmos_lvt l=20n nfin=4 adeo={4*1.2e-15} aseo={4*1.2e-15} pdeo={4*88n} pseo={4*88n}
Nck4 x4 ck d4 vss nmos_lvt l=20n nfin=8 adeo={8*1.2e-15} aseo={8*1.2e-15} pdeo={8*88n} pseo={8*88n}
Nck5 x5 ck d5 vss nmos_lvt l=20n nfin=16 adeo={16*1.2e-15} aseo={16*1.2e-15} pdeo={16*88n} pseo={16*88n}
Nck6 x6 ck d6 vss nmos_lvt l=20n nfin=32 adeo={32*1.2e-15} aseo={32*1.2e-15} pdeo={32*88n} pseo={32*88n}

* sign steering
* 1 fin per 4 sink fins is ample with the gate at vdd. Their drains are all that ip and in see of an idle
* bit, whose node needs no clamp: its sink pulls it to vss in every evaluation. It dips about 0.1 V under
* vss as ck falls, which moved no threshold (code 0 within 0.05 mV at tt)
Nsp0 ip enp0 x0 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nsn0 in enn0 x0 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nsp1 ip enp1 x1 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nsn1 in enn1 x1 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nsp2 ip enp2 x2 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nsn2 in enn2 x2 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nsp3 ip enp3 x3 vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nsn3 in enn3 x3 vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nsp4 ip enp4 x4 vss nmos_lvt l=20n nfin=4 adeo={4*1.2e-15} aseo={4*1.2e-15} pdeo={4*88n} pseo={4*88n}
Nsn4 in enn4 x4 vss nmos_lvt l=20n nfin=4 adeo={4*1.2e-15} aseo={4*1.2e-15} pdeo={4*88n} pseo={4*88n}
Nsp5 ip enp5 x5 vss nmos_lvt l=20n nfin=8 adeo={8*1.2e-15} aseo={8*1.2e-15} pdeo={8*88n} pseo={8*88n}
Nsn5 in enn5 x5 vss nmos_lvt l=20n nfin=8 adeo={8*1.2e-15} aseo={8*1.2e-15} pdeo={8*88n} pseo={8*88n}
Nsp6 ip enp6 x6 vss nmos_lvt l=20n nfin=16 adeo={16*1.2e-15} aseo={16*1.2e-15} pdeo={16*88n} pseo={16*88n}
Nsn6 in enn6 x6 vss nmos_lvt l=20n nfin=16 adeo={16*1.2e-15} aseo={16*1.2e-15} pdeo={16*88n} pseo={16*88n}

* wire loads
Cw1 code0 vss {0.15f*wire*cscale}
Cw2 code1 vss {0.15f*wire*cscale}
Cw3 code2 vss {0.15f*wire*cscale}
Cw4 code3 vss {0.15f*wire*cscale}
Cw5 code4 vss {0.15f*wire*cscale}
Cw6 code5 vss {0.15f*wire*cscale}
Cw7 code6 vss {0.15f*wire*cscale}
Cw8 code7 vss {0.15f*wire*cscale}
Cw9 ip vss {0.15f*wire*cscale}
Cw10 in vss {0.15f*wire*cscale}
Cw11 ck vss {0.15f*wire*cscale}
Cw12 vbdac vss {0.15f*wire*cscale}
Cw13 signb vss {0.15f*wire*cscale}
Cw14 enp0 vss {0.15f*wire*cscale}
Cw15 enn0 vss {0.15f*wire*cscale}
Cw16 enp1 vss {0.15f*wire*cscale}
Cw17 enn1 vss {0.15f*wire*cscale}
Cw18 enp2 vss {0.15f*wire*cscale}
Cw19 enn2 vss {0.15f*wire*cscale}
Cw20 enp3 vss {0.15f*wire*cscale}
Cw21 enn3 vss {0.15f*wire*cscale}
Cw22 enp4 vss {0.15f*wire*cscale}
Cw23 enn4 vss {0.15f*wire*cscale}
Cw24 enp5 vss {0.15f*wire*cscale}
Cw25 enn5 vss {0.15f*wire*cscale}
Cw26 enp6 vss {0.15f*wire*cscale}
Cw27 enn6 vss {0.15f*wire*cscale}
Cw28 d0 vss {0.15f*wire*cscale}
Cw29 d1 vss {0.15f*wire*cscale}
Cw30 d2 vss {0.15f*wire*cscale}
Cw31 d3 vss {0.15f*wire*cscale}
Cw32 d4 vss {0.15f*wire*cscale}
Cw33 d5 vss {0.15f*wire*cscale}
Cw34 d6 vss {0.15f*wire*cscale}
Cw35 x0 vss {0.15f*wire*cscale}
Cw36 x1 vss {0.15f*wire*cscale}
Cw37 x2 vss {0.15f*wire*cscale}
Cw38 x3 vss {0.15f*wire*cscale}
Cw39 x4 vss {0.15f*wire*cscale}
Cw40 x5 vss {0.15f*wire*cscale}
Cw41 x6 vss {0.15f*wire*cscale}
.ends thr_dac
