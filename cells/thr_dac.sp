* thr_dac: sign-magnitude current DAC on the slicer integration nodes
.subckt thr_dac code0 code1 code2 code3 code4 code5 code6 code7 ip in ck vbdac vdd vss

* sign
Nsinvp signb code7 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}  $ static, minimum
Nsinvn signb code7 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}

* steering enables, enn = code and sign, enp = code and not sign
Nci0p cb0 code0 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}  $ static, minimum
Nci0n cb0 code0 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep0a enp0x cb0 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep0b enp0 code7 enp0x vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep0c enp0 cb0 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep0d enp0 code7 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen0a enn0x cb0 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen0b enn0 signb enn0x vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen0c enn0 cb0 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen0d enn0 signb vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nci1p cb1 code1 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nci1n cb1 code1 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep1a enp1x cb1 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep1b enp1 code7 enp1x vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep1c enp1 cb1 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep1d enp1 code7 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen1a enn1x cb1 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen1b enn1 signb enn1x vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen1c enn1 cb1 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen1d enn1 signb vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nci2p cb2 code2 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nci2n cb2 code2 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep2a enp2x cb2 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep2b enp2 code7 enp2x vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep2c enp2 cb2 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep2d enp2 code7 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen2a enn2x cb2 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen2b enn2 signb enn2x vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen2c enn2 cb2 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen2d enn2 signb vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nci3p cb3 code3 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nci3n cb3 code3 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep3a enp3x cb3 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep3b enp3 code7 enp3x vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep3c enp3 cb3 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep3d enp3 code7 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen3a enn3x cb3 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen3b enn3 signb enn3x vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen3c enn3 cb3 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen3d enn3 signb vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nci4p cb4 code4 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nci4n cb4 code4 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep4a enp4x cb4 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep4b enp4 code7 enp4x vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep4c enp4 cb4 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep4d enp4 code7 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen4a enn4x cb4 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen4b enn4 signb enn4x vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen4c enn4 cb4 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen4d enn4 signb vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nci5p cb5 code5 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nci5n cb5 code5 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep5a enp5x cb5 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep5b enp5 code7 enp5x vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep5c enp5 cb5 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep5d enp5 code7 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen5a enn5x cb5 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen5b enn5 signb enn5x vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen5c enn5 cb5 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen5d enn5 signb vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nci6p cb6 code6 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nci6n cb6 code6 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep6a enp6x cb6 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep6b enp6 code7 enp6x vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep6c enp6 cb6 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep6d enp6 code7 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen6a enn6x cb6 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen6b enn6 signb enn6x vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen6c enn6 cb6 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen6d enn6 signb vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}

* weighted sinks
Nsrc0 d0 vbdac vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}  $ one fin at 5 uA is the LSB
Nsrc1 d1 vbdac vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nsrc2 d2 vbdac vss vss nmos_lvt l=20n nfin=4 adeo={4*1.2e-15} aseo={4*1.2e-15} pdeo={4*88n} pseo={4*88n}
Nsrc3 d3 vbdac vss vss nmos_lvt l=20n nfin=8 adeo={8*1.2e-15} aseo={8*1.2e-15} pdeo={8*88n} pseo={8*88n}
Nsrc4 d4 vbdac vss vss nmos_lvt l=20n nfin=16 adeo={16*1.2e-15} aseo={16*1.2e-15} pdeo={16*88n} pseo={16*88n}
Nsrc5 d5 vbdac vss vss nmos_lvt l=20n nfin=32 adeo={32*1.2e-15} aseo={32*1.2e-15} pdeo={32*88n} pseo={32*88n}
Nsrc6 d6 vbdac vss vss nmos_lvt l=20n nfin=64 adeo={64*1.2e-15} aseo={64*1.2e-15} pdeo={64*88n} pseo={64*88n}

* evaluation gates
Nck0 x0 ck d0 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nck1 x1 ck d1 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nck2 x2 ck d2 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nck3 x3 ck d3 vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nck4 x4 ck d4 vss nmos_lvt l=20n nfin=4 adeo={4*1.2e-15} aseo={4*1.2e-15} pdeo={4*88n} pseo={4*88n}
Nck5 x5 ck d5 vss nmos_lvt l=20n nfin=8 adeo={8*1.2e-15} aseo={8*1.2e-15} pdeo={8*88n} pseo={8*88n}
Nck6 x6 ck d6 vss nmos_lvt l=20n nfin=16 adeo={16*1.2e-15} aseo={16*1.2e-15} pdeo={16*88n} pseo={16*88n}

* sign steering
Nswp0 ip enp0 x0 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nswn0 in enn0 x0 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nswp1 ip enp1 x1 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nswn1 in enn1 x1 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nswp2 ip enp2 x2 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nswn2 in enn2 x2 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nswp3 ip enp3 x3 vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nswn3 in enn3 x3 vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nswp4 ip enp4 x4 vss nmos_lvt l=20n nfin=4 adeo={4*1.2e-15} aseo={4*1.2e-15} pdeo={4*88n} pseo={4*88n}
Nswn4 in enn4 x4 vss nmos_lvt l=20n nfin=4 adeo={4*1.2e-15} aseo={4*1.2e-15} pdeo={4*88n} pseo={4*88n}
Nswp5 ip enp5 x5 vss nmos_lvt l=20n nfin=8 adeo={8*1.2e-15} aseo={8*1.2e-15} pdeo={8*88n} pseo={8*88n}
Nswn5 in enn5 x5 vss nmos_lvt l=20n nfin=8 adeo={8*1.2e-15} aseo={8*1.2e-15} pdeo={8*88n} pseo={8*88n}
Nswp6 ip enp6 x6 vss nmos_lvt l=20n nfin=16 adeo={16*1.2e-15} aseo={16*1.2e-15} pdeo={16*88n} pseo={16*88n}
Nswn6 in enn6 x6 vss nmos_lvt l=20n nfin=16 adeo={16*1.2e-15} aseo={16*1.2e-15} pdeo={16*88n} pseo={16*88n}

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
Cw14 cb0 vss {0.15f*wire*cscale}
Cw15 enp0x vss {0.15f*wire*cscale}
Cw16 enp0 vss {0.15f*wire*cscale}
Cw17 enn0x vss {0.15f*wire*cscale}
Cw18 enn0 vss {0.15f*wire*cscale}
Cw19 cb1 vss {0.15f*wire*cscale}
Cw20 enp1x vss {0.15f*wire*cscale}
Cw21 enp1 vss {0.15f*wire*cscale}
Cw22 enn1x vss {0.15f*wire*cscale}
Cw23 enn1 vss {0.15f*wire*cscale}
Cw24 cb2 vss {0.15f*wire*cscale}
Cw25 enp2x vss {0.15f*wire*cscale}
Cw26 enp2 vss {0.15f*wire*cscale}
Cw27 enn2x vss {0.15f*wire*cscale}
Cw28 enn2 vss {0.15f*wire*cscale}
Cw29 cb3 vss {0.15f*wire*cscale}
Cw30 enp3x vss {0.15f*wire*cscale}
Cw31 enp3 vss {0.15f*wire*cscale}
Cw32 enn3x vss {0.15f*wire*cscale}
Cw33 enn3 vss {0.15f*wire*cscale}
Cw34 cb4 vss {0.15f*wire*cscale}
Cw35 enp4x vss {0.15f*wire*cscale}
Cw36 enp4 vss {0.15f*wire*cscale}
Cw37 enn4x vss {0.15f*wire*cscale}
Cw38 enn4 vss {0.15f*wire*cscale}
Cw39 cb5 vss {0.15f*wire*cscale}
Cw40 enp5x vss {0.15f*wire*cscale}
Cw41 enp5 vss {0.15f*wire*cscale}
Cw42 enn5x vss {0.15f*wire*cscale}
Cw43 enn5 vss {0.15f*wire*cscale}
Cw44 cb6 vss {0.15f*wire*cscale}
Cw45 enp6x vss {0.15f*wire*cscale}
Cw46 enp6 vss {0.15f*wire*cscale}
Cw47 enn6x vss {0.15f*wire*cscale}
Cw48 enn6 vss {0.15f*wire*cscale}
Cw49 d0 vss {0.15f*wire*cscale}
Cw50 d1 vss {0.15f*wire*cscale}
Cw51 d2 vss {0.15f*wire*cscale}
Cw52 d3 vss {0.15f*wire*cscale}
Cw53 d4 vss {0.15f*wire*cscale}
Cw54 d5 vss {0.15f*wire*cscale}
Cw55 d6 vss {0.15f*wire*cscale}
Cw56 x0 vss {0.15f*wire*cscale}
Cw57 x1 vss {0.15f*wire*cscale}
Cw58 x2 vss {0.15f*wire*cscale}
Cw59 x3 vss {0.15f*wire*cscale}
Cw60 x4 vss {0.15f*wire*cscale}
Cw61 x5 vss {0.15f*wire*cscale}
Cw62 x6 vss {0.15f*wire*cscale}
.ends thr_dac
