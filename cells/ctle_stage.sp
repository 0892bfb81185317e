* ctle_stage: source-degenerated CML stage with a 4-bit switched Cs bank
.subckt ctle_stage inp inn outp outn code0 code1 code2 code3 vbn vdd vss

* loads
* 530 ohm at about 290 uA gives an output common mode near 0.54 V at tt and a pole near 20 GHz with three slicers
Rlp vdd outn {530*rscale}
Rln vdd outp {530*rscale}

* input pair
* 192 fins put 290 uA at about 1.5 uA per fin, gm/ID near 24 at tt, so gm*RL reaches 3.7 on a 0.16 V load drop
Nip outn inp sp vss nmos_slvt l=20n nfin=192 adeo={192*1.2e-15} aseo={192*1.2e-15} pdeo={192*88n} pseo={192*88n}
Nin outp inn sn vss nmos_slvt l=20n nfin=192 adeo={192*1.2e-15} aseo={192*1.2e-15} pdeo={192*88n} pseo={192*88n}

* split tails
* 60 fins at 5 uA per fin mirrored from vbn, 300 uA a side
Ntp sp vbn vss vss nmos_lvt l=20n nfin=60 adeo={60*1.2e-15} aseo={60*1.2e-15} pdeo={60*88n} pseo={60*88n}
Ntn sn vbn vss vss nmos_lvt l=20n nfin=60 adeo={60*1.2e-15} aseo={60*1.2e-15} pdeo={60*88n} pseo={60*88n}

* degeneration
* gm*Rs/2 near 2.7 at tt (2.4 at ss_hot) sets the plateau boost of one stage
Rs sp sn {780*rscale}

* Cs bank, per side to a grounded switch, so each side carries 2*Cs
* unit 39 fF a side is 19.5 fF between the sources; code 15 gives 292 fF and a zero near 0.7 GHz with Rs
Cp0 sp xp0 {39f*cscale}
Cn0 sn xn0 {39f*cscale}
Cp1 sp xp1 {78f*cscale}
Cn1 sn xn1 {78f*cscale}
Cp2 sp xp2 {156f*cscale}
Cn2 sn xn2 {156f*cscale}
Cp3 sp xp3 {312f*cscale}
Cn3 sn xn3 {312f*cscale}

* Cs switches
* 18 fins a unit (about 5 kohm a fin) keep each switch pole near 15 GHz at every code
Nsp0 xp0 code0 vss vss nmos_slvt l=20n nfin=18 adeo={18*1.2e-15} aseo={18*1.2e-15} pdeo={18*88n} pseo={18*88n}
Nsn0 xn0 code0 vss vss nmos_slvt l=20n nfin=18 adeo={18*1.2e-15} aseo={18*1.2e-15} pdeo={18*88n} pseo={18*88n}
Nsp1 xp1 code1 vss vss nmos_slvt l=20n nfin=36 adeo={36*1.2e-15} aseo={36*1.2e-15} pdeo={36*88n} pseo={36*88n}
Nsn1 xn1 code1 vss vss nmos_slvt l=20n nfin=36 adeo={36*1.2e-15} aseo={36*1.2e-15} pdeo={36*88n} pseo={36*88n}
Nsp2 xp2 code2 vss vss nmos_slvt l=20n nfin=72 adeo={72*1.2e-15} aseo={72*1.2e-15} pdeo={72*88n} pseo={72*88n}
Nsn2 xn2 code2 vss vss nmos_slvt l=20n nfin=72 adeo={72*1.2e-15} aseo={72*1.2e-15} pdeo={72*88n} pseo={72*88n}
Nsp3 xp3 code3 vss vss nmos_slvt l=20n nfin=144 adeo={144*1.2e-15} aseo={144*1.2e-15} pdeo={144*88n} pseo={144*88n}
Nsn3 xn3 code3 vss vss nmos_slvt l=20n nfin=144 adeo={144*1.2e-15} aseo={144*1.2e-15} pdeo={144*88n} pseo={144*88n}

* wire loads
Cwip inp vss {0.15f*wire*cscale}
Cwin inn vss {0.15f*wire*cscale}
Cwop outp vss {0.15f*wire*cscale}
Cwon outn vss {0.15f*wire*cscale}
Cwsp sp vss {0.15f*wire*cscale}
Cwsn sn vss {0.15f*wire*cscale}
Cwb vbn vss {0.15f*wire*cscale}
Cwc0 code0 vss {0.15f*wire*cscale}
Cwc1 code1 vss {0.15f*wire*cscale}
Cwc2 code2 vss {0.15f*wire*cscale}
Cwc3 code3 vss {0.15f*wire*cscale}
Cwxp0 xp0 vss {0.15f*wire*cscale}
Cwxn0 xn0 vss {0.15f*wire*cscale}
Cwxp1 xp1 vss {0.15f*wire*cscale}
Cwxn1 xn1 vss {0.15f*wire*cscale}
Cwxp2 xp2 vss {0.15f*wire*cscale}
Cwxn2 xn2 vss {0.15f*wire*cscale}
Cwxp3 xp3 vss {0.15f*wire*cscale}
Cwxn3 xn3 vss {0.15f*wire*cscale}
.ends ctle_stage
