* sa_slicer: StrongARM slicer with a static output latch
.subckt sa_slicer inp inn ck q qb ip in vdd vss

* clocked tails, one a side
* 14 fins each: at full scale the DAC sinks its whole current from one side, which the input device
* of the other side must match alone. With 7 fins a side no threshold was found at code 127
Ntail1 cs1 ck vss vss nmos_lvt l=20n nfin=14 adeo={14*1.2e-15} aseo={14*1.2e-15} pdeo={14*88n} pseo={14*88n}
Ntail2 cs2 ck vss vss nmos_lvt l=20n nfin=14 adeo={14*1.2e-15} aseo={14*1.2e-15} pdeo={14*88n} pseo={14*88n}

* degeneration
* Without it the transfer folded back above code 48 (118 mV), where the DAC already needs most of
* the pair's current. 4 kohm between the split sources lowers the gain, so that +-254 mV of threshold
* stays inside the pair's range
Rdeg cs1 cs2 {4k*rscale}

* input pair, drains are the integration nodes ip and in
* 24 fins give 8 mV of threshold sigma each, 11.5 mV for the pair; lane_bias holds their replica
Nin1 ip inp cs1 vss nmos_lvt l=20n nfin=24 adeo={24*1.2e-15} aseo={24*1.2e-15} pdeo={24*88n} pseo={24*88n}
Nin2 in inn cs2 vss nmos_lvt l=20n nfin=24 adeo={24*1.2e-15} aseo={24*1.2e-15} pdeo={24*88n} pseo={24*88n}

* regenerative pair
* the nmos offset reaches the input at about 0.32, so 10 fins add 4 mV of sigma, slvt for an early start
Nlat1 sp sn ip vss nmos_slvt l=20n nfin=10 adeo={10*1.2e-15} aseo={10*1.2e-15} pdeo={10*88n} pseo={10*88n}
Nlat2 sn sp in vss nmos_slvt l=20n nfin=10 adeo={10*1.2e-15} aseo={10*1.2e-15} pdeo={10*88n} pseo={10*88n}
* the pmos offset reaches the input at under 0.1, so 4 fins are enough
Nlat3 sp sn vdd vdd pmos_slvt l=20n nfin=4 adeo={4*1.2e-15} aseo={4*1.2e-15} pdeo={4*88n} pseo={4*88n}
Nlat4 sn sp vdd vdd pmos_slvt l=20n nfin=4 adeo={4*1.2e-15} aseo={4*1.2e-15} pdeo={4*88n} pseo={4*88n}

* reset while ck is low
* 3 fins bring sp and sn back within the low phase
Nrst1 sp ck vdd vdd pmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
Nrst2 sn ck vdd vdd pmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
* ip and in also carry the DAC switch drains and the integration capacitors. 3 fins left 2 mV of the
* last decision at the next one. With 4 fF on each node 6 fins still left 1.2 mV at ss_hot, and 10 fins
* with the equaliser leave under 0.1 mV at code 0
* slvt, because the DAC's switched nodes hang on ip or in through their steering gates and recharge
* from them all through the reset, from a level that the last decision left. lvt resets left 2.1 mV
* of that history at code 127 at ss_hot
Nrst3 ip ck vdd vdd pmos_slvt l=20n nfin=10 adeo={10*1.2e-15} aseo={10*1.2e-15} pdeo={10*88n} pseo={10*88n}
Nrst4 in ck vdd vdd pmos_slvt l=20n nfin=10 adeo={10*1.2e-15} aseo={10*1.2e-15} pdeo={10*88n} pseo={10*88n}
* the equaliser holds ip and in together while the switched nodes charge from one side. 2 lvt fins
* were enough at code 0; 12 slvt fins cost 0.9 ps of decision time at ss_cold
Neq1 ip ck in vdd pmos_slvt l=20n nfin=12 adeo={12*1.2e-15} aseo={12*1.2e-15} pdeo={12*88n} pseo={12*88n}
Neq2 sp ck sn vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}

* integration capacitors
* 4 fF slow the integration, so that the DAC switch nodes settle early in it. Without them a
* switched bit lost about a unit and bit 0 changed sign at ss_hot. 8 fF with 6-fin ip and in resets
* left the last decision in the reset at ss_hot (14 mV at code 0)
Cint1 ip vss {4f*cscale}
Cint2 in vss {4f*cscale}

* output inverters
* sp and sn see only these inputs, whose state is the same after every reset. A latch gate right on sp
* gave more than 10 mV of hysteresis
* 2p/1n trip high to catch the falling output early
Nbp1 spb sp vdd vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nbn1 spb sp vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nbp2 snb sn vdd vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nbn2 snb sn vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
* 1p/2n for a fast falling edge into the latch pull-ups
Nbp3 spd spb vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nbn3 spd spb vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nbp4 snd snb vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nbn4 snd snb vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}

* set and reset drivers
* both outputs are driven at once, 3p/2n for about 3 fF of dfe_sel input and wire each
Nsu1 q spd vdd vdd pmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
Nsd1 q snb vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nsu2 qb snd vdd vdd pmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
Nsd2 qb spb vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}

* keeper
* 1 fin holds q and qb through the reset phase and yields to the drivers
Nkp1 q qb vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nkn1 q qb vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nkp2 qb q vdd vdd pmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
Nkn2 qb q vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}

* wire loads
Cw1 inp vss {0.15f*wire*cscale}
Cw2 inn vss {0.15f*wire*cscale}
Cw3 ck vss {0.15f*wire*cscale}
Cw4 q vss {0.15f*wire*cscale}
Cw5 qb vss {0.15f*wire*cscale}
Cw6 ip vss {0.15f*wire*cscale}
Cw7 in vss {0.15f*wire*cscale}
Cw8 cs1 vss {0.15f*wire*cscale}
Cw15 cs2 vss {0.15f*wire*cscale}
Cw9 sp vss {0.15f*wire*cscale}
Cw10 sn vss {0.15f*wire*cscale}
Cw11 spb vss {0.15f*wire*cscale}
Cw12 snb vss {0.15f*wire*cscale}
Cw13 spd vss {0.15f*wire*cscale}
Cw14 snd vss {0.15f*wire*cscale}
.ends sa_slicer
