* ctle_stage: source-degenerated CML stage with a 15-unit switched Cs bank
.subckt ctle_stage inp inn outp outn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vbn vdd vss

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
* 15 equal units on thermometer lines, so a code step never swaps units and each line can switch slowly under data.
* Unit 39 fF a side is 19.5 fF between the sources; code 15 gives 292 fF and a zero near 0.7 GHz with Rs
Cp0 sp xp0 {39f*cscale}
Cn0 sn xn0 {39f*cscale}
Cp1 sp xp1 {39f*cscale}
Cn1 sn xn1 {39f*cscale}
Cp2 sp xp2 {39f*cscale}
Cn2 sn xn2 {39f*cscale}
Cp3 sp xp3 {39f*cscale}
Cn3 sn xn3 {39f*cscale}
Cp4 sp xp4 {39f*cscale}
Cn4 sn xn4 {39f*cscale}
Cp5 sp xp5 {39f*cscale}
Cn5 sn xn5 {39f*cscale}
Cp6 sp xp6 {39f*cscale}
Cn6 sn xn6 {39f*cscale}
Cp7 sp xp7 {39f*cscale}
Cn7 sn xn7 {39f*cscale}
Cp8 sp xp8 {39f*cscale}
Cn8 sn xn8 {39f*cscale}
Cp9 sp xp9 {39f*cscale}
Cn9 sn xn9 {39f*cscale}
Cp10 sp xp10 {39f*cscale}
Cn10 sn xn10 {39f*cscale}
Cp11 sp xp11 {39f*cscale}
Cn11 sn xn11 {39f*cscale}
Cp12 sp xp12 {39f*cscale}
Cn12 sn xn12 {39f*cscale}
Cp13 sp xp13 {39f*cscale}
Cn13 sn xn13 {39f*cscale}
Cp14 sp xp14 {39f*cscale}
Cn14 sn xn14 {39f*cscale}

* Cs switches
* 18 fins a unit (about 5 kohm a fin) keep each switch pole near 15 GHz at every code
Nsp0 xp0 t0 vss vss nmos_slvt l=20n nfin=18 adeo={18*1.2e-15} aseo={18*1.2e-15} pdeo={18*88n} pseo={18*88n}
Nsn0 xn0 t0 vss vss nmos_slvt l=20n nfin=18 adeo={18*1.2e-15} aseo={18*1.2e-15} pdeo={18*88n} pseo={18*88n}
Nsp1 xp1 t1 vss vss nmos_slvt l=20n nfin=18 adeo={18*1.2e-15} aseo={18*1.2e-15} pdeo={18*88n} pseo={18*88n}
Nsn1 xn1 t1 vss vss nmos_slvt l=20n nfin=18 adeo={18*1.2e-15} aseo={18*1.2e-15} pdeo={18*88n} pseo={18*88n}
Nsp2 xp2 t2 vss vss nmos_slvt l=20n nfin=18 adeo={18*1.2e-15} aseo={18*1.2e-15} pdeo={18*88n} pseo={18*88n}
Nsn2 xn2 t2 vss vss nmos_slvt l=20n nfin=18 adeo={18*1.2e-15} aseo={18*1.2e-15} pdeo={18*88n} pseo={18*88n}
Nsp3 xp3 t3 vss vss nmos_slvt l=20n nfin=18 adeo={18*1.2e-15} aseo={18*1.2e-15} pdeo={18*88n} pseo={18*88n}
Nsn3 xn3 t3 vss vss nmos_slvt l=20n nfin=18 adeo={18*1.2e-15} aseo={18*1.2e-15} pdeo={18*88n} pseo={18*88n}
Nsp4 xp4 t4 vss vss nmos_slvt l=20n nfin=18 adeo={18*1.2e-15} aseo={18*1.2e-15} pdeo={18*88n} pseo={18*88n}
Nsn4 xn4 t4 vss vss nmos_slvt l=20n nfin=18 adeo={18*1.2e-15} aseo={18*1.2e-15} pdeo={18*88n} pseo={18*88n}
Nsp5 xp5 t5 vss vss nmos_slvt l=20n nfin=18 adeo={18*1.2e-15} aseo={18*1.2e-15} pdeo={18*88n} pseo={18*88n}
Nsn5 xn5 t5 vss vss nmos_slvt l=20n nfin=18 adeo={18*1.2e-15} aseo={18*1.2e-15} pdeo={18*88n} pseo={18*88n}
Nsp6 xp6 t6 vss vss nmos_slvt l=20n nfin=18 adeo={18*1.2e-15} aseo={18*1.2e-15} pdeo={18*88n} pseo={18*88n}
Nsn6 xn6 t6 vss vss nmos_slvt l=20n nfin=18 adeo={18*1.2e-15} aseo={18*1.2e-15} pdeo={18*88n} pseo={18*88n}
Nsp7 xp7 t7 vss vss nmos_slvt l=20n nfin=18 adeo={18*1.2e-15} aseo={18*1.2e-15} pdeo={18*88n} pseo={18*88n}
Nsn7 xn7 t7 vss vss nmos_slvt l=20n nfin=18 adeo={18*1.2e-15} aseo={18*1.2e-15} pdeo={18*88n} pseo={18*88n}
Nsp8 xp8 t8 vss vss nmos_slvt l=20n nfin=18 adeo={18*1.2e-15} aseo={18*1.2e-15} pdeo={18*88n} pseo={18*88n}
Nsn8 xn8 t8 vss vss nmos_slvt l=20n nfin=18 adeo={18*1.2e-15} aseo={18*1.2e-15} pdeo={18*88n} pseo={18*88n}
Nsp9 xp9 t9 vss vss nmos_slvt l=20n nfin=18 adeo={18*1.2e-15} aseo={18*1.2e-15} pdeo={18*88n} pseo={18*88n}
Nsn9 xn9 t9 vss vss nmos_slvt l=20n nfin=18 adeo={18*1.2e-15} aseo={18*1.2e-15} pdeo={18*88n} pseo={18*88n}
Nsp10 xp10 t10 vss vss nmos_slvt l=20n nfin=18 adeo={18*1.2e-15} aseo={18*1.2e-15} pdeo={18*88n} pseo={18*88n}
Nsn10 xn10 t10 vss vss nmos_slvt l=20n nfin=18 adeo={18*1.2e-15} aseo={18*1.2e-15} pdeo={18*88n} pseo={18*88n}
Nsp11 xp11 t11 vss vss nmos_slvt l=20n nfin=18 adeo={18*1.2e-15} aseo={18*1.2e-15} pdeo={18*88n} pseo={18*88n}
Nsn11 xn11 t11 vss vss nmos_slvt l=20n nfin=18 adeo={18*1.2e-15} aseo={18*1.2e-15} pdeo={18*88n} pseo={18*88n}
Nsp12 xp12 t12 vss vss nmos_slvt l=20n nfin=18 adeo={18*1.2e-15} aseo={18*1.2e-15} pdeo={18*88n} pseo={18*88n}
Nsn12 xn12 t12 vss vss nmos_slvt l=20n nfin=18 adeo={18*1.2e-15} aseo={18*1.2e-15} pdeo={18*88n} pseo={18*88n}
Nsp13 xp13 t13 vss vss nmos_slvt l=20n nfin=18 adeo={18*1.2e-15} aseo={18*1.2e-15} pdeo={18*88n} pseo={18*88n}
Nsn13 xn13 t13 vss vss nmos_slvt l=20n nfin=18 adeo={18*1.2e-15} aseo={18*1.2e-15} pdeo={18*88n} pseo={18*88n}
Nsp14 xp14 t14 vss vss nmos_slvt l=20n nfin=18 adeo={18*1.2e-15} aseo={18*1.2e-15} pdeo={18*88n} pseo={18*88n}
Nsn14 xn14 t14 vss vss nmos_slvt l=20n nfin=18 adeo={18*1.2e-15} aseo={18*1.2e-15} pdeo={18*88n} pseo={18*88n}

* wire loads
Cwip inp vss {0.15f*wire*cscale}
Cwin inn vss {0.15f*wire*cscale}
Cwop outp vss {0.15f*wire*cscale}
Cwon outn vss {0.15f*wire*cscale}
Cwsp sp vss {0.15f*wire*cscale}
Cwsn sn vss {0.15f*wire*cscale}
Cwb vbn vss {0.15f*wire*cscale}
Cwt0 t0 vss {0.15f*wire*cscale}
Cwt1 t1 vss {0.15f*wire*cscale}
Cwt2 t2 vss {0.15f*wire*cscale}
Cwt3 t3 vss {0.15f*wire*cscale}
Cwt4 t4 vss {0.15f*wire*cscale}
Cwt5 t5 vss {0.15f*wire*cscale}
Cwt6 t6 vss {0.15f*wire*cscale}
Cwt7 t7 vss {0.15f*wire*cscale}
Cwt8 t8 vss {0.15f*wire*cscale}
Cwt9 t9 vss {0.15f*wire*cscale}
Cwt10 t10 vss {0.15f*wire*cscale}
Cwt11 t11 vss {0.15f*wire*cscale}
Cwt12 t12 vss {0.15f*wire*cscale}
Cwt13 t13 vss {0.15f*wire*cscale}
Cwt14 t14 vss {0.15f*wire*cscale}
Cwxp0 xp0 vss {0.15f*wire*cscale}
Cwxn0 xn0 vss {0.15f*wire*cscale}
Cwxp1 xp1 vss {0.15f*wire*cscale}
Cwxn1 xn1 vss {0.15f*wire*cscale}
Cwxp2 xp2 vss {0.15f*wire*cscale}
Cwxn2 xn2 vss {0.15f*wire*cscale}
Cwxp3 xp3 vss {0.15f*wire*cscale}
Cwxn3 xn3 vss {0.15f*wire*cscale}
Cwxp4 xp4 vss {0.15f*wire*cscale}
Cwxn4 xn4 vss {0.15f*wire*cscale}
Cwxp5 xp5 vss {0.15f*wire*cscale}
Cwxn5 xn5 vss {0.15f*wire*cscale}
Cwxp6 xp6 vss {0.15f*wire*cscale}
Cwxn6 xn6 vss {0.15f*wire*cscale}
Cwxp7 xp7 vss {0.15f*wire*cscale}
Cwxn7 xn7 vss {0.15f*wire*cscale}
Cwxp8 xp8 vss {0.15f*wire*cscale}
Cwxn8 xn8 vss {0.15f*wire*cscale}
Cwxp9 xp9 vss {0.15f*wire*cscale}
Cwxn9 xn9 vss {0.15f*wire*cscale}
Cwxp10 xp10 vss {0.15f*wire*cscale}
Cwxn10 xn10 vss {0.15f*wire*cscale}
Cwxp11 xp11 vss {0.15f*wire*cscale}
Cwxn11 xn11 vss {0.15f*wire*cscale}
Cwxp12 xp12 vss {0.15f*wire*cscale}
Cwxn12 xn12 vss {0.15f*wire*cscale}
Cwxp13 xp13 vss {0.15f*wire*cscale}
Cwxn13 xn13 vss {0.15f*wire*cscale}
Cwxp14 xp14 vss {0.15f*wire*cscale}
Cwxn14 xn14 vss {0.15f*wire*cscale}
.ends ctle_stage
