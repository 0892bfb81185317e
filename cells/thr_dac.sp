* thr_dac: threshold DAC into the slicer integration nodes, one steering enable per bit and side
.subckt thr_dac enp0 enp1 enp2 enp3 enp4 enp5 enp6 enn0 enn1 enn2 enn3 enn4 enn5 enn6 ip in ck vbdac vdd vss
* enp and enn come decoded from the logic, so the per-bit decode gates stay out of every DAC and the lane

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

* steering gates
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
Cw15 enp5 vss {0.15f*wire*cscale}
Cw16 enn5 vss {0.15f*wire*cscale}
Cw17 enp6 vss {0.15f*wire*cscale}
Cw18 enn6 vss {0.15f*wire*cscale}
Cw19 d0 vss {0.15f*wire*cscale}
Cw20 d1 vss {0.15f*wire*cscale}
Cw21 d2 vss {0.15f*wire*cscale}
Cw22 d3 vss {0.15f*wire*cscale}
Cw23 d4 vss {0.15f*wire*cscale}
Cw24 d5 vss {0.15f*wire*cscale}
Cw25 d6 vss {0.15f*wire*cscale}
Cw26 x0 vss {0.15f*wire*cscale}
Cw27 x1 vss {0.15f*wire*cscale}
Cw28 x2 vss {0.15f*wire*cscale}
Cw29 x3 vss {0.15f*wire*cscale}
Cw30 x4 vss {0.15f*wire*cscale}
Cw31 x5 vss {0.15f*wire*cscale}
Cw32 x6 vss {0.15f*wire*cscale}
.ends thr_dac
