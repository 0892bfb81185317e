* trim_dac: sign-magnitude offset trim DAC on the slicer integration nodes
.subckt trim_dac code0 code1 code2 code3 code4 code5 ip in ck vbdac vdd vss

* sign
Nsinvp signb code5 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}  $ static, minimum
Nsinvn signb code5 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}

* steering enables, enn = code and sign, enp = code and not sign
Nci0p cb0 code0 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}  $ static, minimum
Nci0n cb0 code0 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep0a enp0x cb0 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep0b enp0 code5 enp0x vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep0c enp0 cb0 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep0d enp0 code5 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen0a enn0x cb0 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen0b enn0 signb enn0x vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen0c enn0 cb0 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen0d enn0 signb vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nci1p cb1 code1 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nci1n cb1 code1 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep1a enp1x cb1 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep1b enp1 code5 enp1x vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep1c enp1 cb1 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep1d enp1 code5 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen1a enn1x cb1 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen1b enn1 signb enn1x vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen1c enn1 cb1 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen1d enn1 signb vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nci2p cb2 code2 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nci2n cb2 code2 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep2a enp2x cb2 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep2b enp2 code5 enp2x vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep2c enp2 cb2 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep2d enp2 code5 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen2a enn2x cb2 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen2b enn2 signb enn2x vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen2c enn2 cb2 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen2d enn2 signb vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nci3p cb3 code3 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nci3n cb3 code3 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep3a enp3x cb3 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep3b enp3 code5 enp3x vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep3c enp3 cb3 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep3d enp3 code5 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen3a enn3x cb3 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen3b enn3 signb enn3x vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen3c enn3 cb3 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen3d enn3 signb vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nci4p cb4 code4 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nci4n cb4 code4 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep4a enp4x cb4 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep4b enp4 code5 enp4x vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep4c enp4 cb4 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nep4d enp4 code5 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen4a enn4x cb4 vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen4b enn4 signb enn4x vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen4c enn4 cb4 vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nen4d enn4 signb vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}

* weighted sinks
Nsrc0a d0 vbdac m0 vss nmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}  $ LSB: two 3-fin devices in series carry 7.5 uA
Nsrc0b m0 vbdac vss vss nmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
Nsrc1a d1 vbdac m1 vss nmos_lvt l=20n nfin=6 adeo={6*1.2e-15} aseo={6*1.2e-15} pdeo={6*88n} pseo={6*88n}
Nsrc1b m1 vbdac vss vss nmos_lvt l=20n nfin=6 adeo={6*1.2e-15} aseo={6*1.2e-15} pdeo={6*88n} pseo={6*88n}
Nsrc2a d2 vbdac m2 vss nmos_lvt l=20n nfin=12 adeo={12*1.2e-15} aseo={12*1.2e-15} pdeo={12*88n} pseo={12*88n}
Nsrc2b m2 vbdac vss vss nmos_lvt l=20n nfin=12 adeo={12*1.2e-15} aseo={12*1.2e-15} pdeo={12*88n} pseo={12*88n}
Nsrc3a d3 vbdac m3 vss nmos_lvt l=20n nfin=24 adeo={24*1.2e-15} aseo={24*1.2e-15} pdeo={24*88n} pseo={24*88n}
Nsrc3b m3 vbdac vss vss nmos_lvt l=20n nfin=24 adeo={24*1.2e-15} aseo={24*1.2e-15} pdeo={24*88n} pseo={24*88n}
Nsrc4a d4 vbdac m4 vss nmos_lvt l=20n nfin=48 adeo={48*1.2e-15} aseo={48*1.2e-15} pdeo={48*88n} pseo={48*88n}
Nsrc4b m4 vbdac vss vss nmos_lvt l=20n nfin=48 adeo={48*1.2e-15} aseo={48*1.2e-15} pdeo={48*88n} pseo={48*88n}

* evaluation gates
Nck0 x0 ck d0 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nck1 x1 ck d1 vss nmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
Nck2 x2 ck d2 vss nmos_lvt l=20n nfin=6 adeo={6*1.2e-15} aseo={6*1.2e-15} pdeo={6*88n} pseo={6*88n}
Nck3 x3 ck d3 vss nmos_lvt l=20n nfin=12 adeo={12*1.2e-15} aseo={12*1.2e-15} pdeo={12*88n} pseo={12*88n}
Nck4 x4 ck d4 vss nmos_lvt l=20n nfin=24 adeo={24*1.2e-15} aseo={24*1.2e-15} pdeo={24*88n} pseo={24*88n}

* sign steering
Nswp0 ip enp0 x0 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nswn0 in enn0 x0 vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nswp1 ip enp1 x1 vss nmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
Nswn1 in enn1 x1 vss nmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
Nswp2 ip enp2 x2 vss nmos_lvt l=20n nfin=6 adeo={6*1.2e-15} aseo={6*1.2e-15} pdeo={6*88n} pseo={6*88n}
Nswn2 in enn2 x2 vss nmos_lvt l=20n nfin=6 adeo={6*1.2e-15} aseo={6*1.2e-15} pdeo={6*88n} pseo={6*88n}
Nswp3 ip enp3 x3 vss nmos_lvt l=20n nfin=12 adeo={12*1.2e-15} aseo={12*1.2e-15} pdeo={12*88n} pseo={12*88n}
Nswn3 in enn3 x3 vss nmos_lvt l=20n nfin=12 adeo={12*1.2e-15} aseo={12*1.2e-15} pdeo={12*88n} pseo={12*88n}
Nswp4 ip enp4 x4 vss nmos_lvt l=20n nfin=24 adeo={24*1.2e-15} aseo={24*1.2e-15} pdeo={24*88n} pseo={24*88n}
Nswn4 in enn4 x4 vss nmos_lvt l=20n nfin=24 adeo={24*1.2e-15} aseo={24*1.2e-15} pdeo={24*88n} pseo={24*88n}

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
Cw12 cb0 vss {0.15f*wire*cscale}
Cw13 enp0x vss {0.15f*wire*cscale}
Cw14 enp0 vss {0.15f*wire*cscale}
Cw15 enn0x vss {0.15f*wire*cscale}
Cw16 enn0 vss {0.15f*wire*cscale}
Cw17 cb1 vss {0.15f*wire*cscale}
Cw18 enp1x vss {0.15f*wire*cscale}
Cw19 enp1 vss {0.15f*wire*cscale}
Cw20 enn1x vss {0.15f*wire*cscale}
Cw21 enn1 vss {0.15f*wire*cscale}
Cw22 cb2 vss {0.15f*wire*cscale}
Cw23 enp2x vss {0.15f*wire*cscale}
Cw24 enp2 vss {0.15f*wire*cscale}
Cw25 enn2x vss {0.15f*wire*cscale}
Cw26 enn2 vss {0.15f*wire*cscale}
Cw27 cb3 vss {0.15f*wire*cscale}
Cw28 enp3x vss {0.15f*wire*cscale}
Cw29 enp3 vss {0.15f*wire*cscale}
Cw30 enn3x vss {0.15f*wire*cscale}
Cw31 enn3 vss {0.15f*wire*cscale}
Cw32 cb4 vss {0.15f*wire*cscale}
Cw33 enp4x vss {0.15f*wire*cscale}
Cw34 enp4 vss {0.15f*wire*cscale}
Cw35 enn4x vss {0.15f*wire*cscale}
Cw36 enn4 vss {0.15f*wire*cscale}
Cw37 m0 vss {0.15f*wire*cscale}
Cw38 d0 vss {0.15f*wire*cscale}
Cw39 m1 vss {0.15f*wire*cscale}
Cw40 d1 vss {0.15f*wire*cscale}
Cw41 m2 vss {0.15f*wire*cscale}
Cw42 d2 vss {0.15f*wire*cscale}
Cw43 m3 vss {0.15f*wire*cscale}
Cw44 d3 vss {0.15f*wire*cscale}
Cw45 m4 vss {0.15f*wire*cscale}
Cw46 d4 vss {0.15f*wire*cscale}
Cw47 x0 vss {0.15f*wire*cscale}
Cw48 x1 vss {0.15f*wire*cscale}
Cw49 x2 vss {0.15f*wire*cscale}
Cw50 x3 vss {0.15f*wire*cscale}
Cw51 x4 vss {0.15f*wire*cscale}
.ends trim_dac
