* lane_bias: tail bias from iref, DAC unit from a slicer input-pair replica, and the CTLE input common mode
.subckt lane_bias iref vcm vbn vbdac vdd vss

* reference input
* 2 fins take the 10 uA reference at 5 uA per fin
Nref iref iref vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nrefm pg iref vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}

* pmos mirror
* 4 fins for 10 uA keep the pmos near 2.5 uA per fin with its drain close to its gate
Npg pg pg vdd vdd pmos_lvt l=20n nfin=4 adeo={4*1.2e-15} aseo={4*1.2e-15} pdeo={4*88n} pseo={4*88n}
Npbn vbn pg vdd vdd pmos_lvt l=20n nfin=8 adeo={8*1.2e-15} aseo={8*1.2e-15} pdeo={8*88n} pseo={8*88n}
Npcm vcm pg vdd vdd pmos_lvt l=20n nfin=4 adeo={4*1.2e-15} aseo={4*1.2e-15} pdeo={4*88n} pseo={4*88n}

* tail bias diode
* 20 uA on 4 fins is 5 uA per fin, twice the reference to lower the bias impedance
Nbn vbn vbn vss vss nmos_lvt l=20n nfin=4 adeo={4*1.2e-15} aseo={4*1.2e-15} pdeo={4*88n} pseo={4*88n}

* DAC unit from a replica of the StrongARM input pair
* A DAC step in mV is the unit current over the slicer's gain, which is about 1.5 times higher at
* ff_cold and 0.7 times at ss_hot than at tt. A fixed mirror of iref gave 0.85 to 2.0 mV over the
* corners, so the unit follows the current of one input device at the slicer's common mode.
* The gate sits a CTLE load drop under vdd (divider ratio, so rscale cancels)
Rrpa vdd rg {16k*rscale}
Rrpb rg vss {54k*rscale}
* 3 fins on a 1-fin tail switch, about 25 uA at tt
Nrp rd rg rs vss nmos_lvt l=20n nfin=3 adeo={3*1.2e-15} aseo={3*1.2e-15} pdeo={3*88n} pseo={3*88n}
Nrt rs vdd vss vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}
* 7 to 2 fins bring it to about 7 uA, 1.8 uA per fin in the diode and in each DAC sink fin
Nrd rd rd vdd vdd pmos_lvt l=20n nfin=7 adeo={7*1.2e-15} aseo={7*1.2e-15} pdeo={7*88n} pseo={7*88n}
Nrm vbdac rd vdd vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nbd vbdac vbdac vss vss nmos_lvt l=20n nfin=4 adeo={4*1.2e-15} aseo={4*1.2e-15} pdeo={4*88n} pseo={4*88n}

* bias decoupling
* the tail and DAC gates see kickback from their drains, so each line is held by 1 pF
Cbn vbn vss {1p*cscale}
Cbd vbdac vss {1p*cscale}

* vcm replica
* vcm is one CTLE input device's vgs above a source level near 0.2 V, so the stage 1 tails keep their
* headroom as the threshold moves; 7 fins at 10 uA match the input pair near 1.5 uA per fin
Ncm vcm vcm vs vss nmos_slvt l=20n nfin=7 adeo={7*1.2e-15} aseo={7*1.2e-15} pdeo={7*88n} pseo={7*88n}

* source level
* divider of vdd (about 0.16 V) plus 10 uA through its 4 kohm (about 40 mV); the ratio cancels rscale
Rvsa vdd vs {17.5k*rscale}
Rvsb vs vss {5.2k*rscale}

* vcm decoupling
* the front end draws signal current through its 200 kohm bias resistor; 2 pF holds vcm near 10 MHz and up
Ccm vcm vss {2p*cscale}

* wire loads
Cwiref iref vss {0.15f*wire*cscale}
Cwpg pg vss {0.15f*wire*cscale}
Cwbn vbn vss {0.15f*wire*cscale}
Cwbd vbdac vss {0.15f*wire*cscale}
Cwcm vcm vss {0.15f*wire*cscale}
Cwrg rg vss {0.15f*wire*cscale}
Cwrd rd vss {0.15f*wire*cscale}
Cwrs rs vss {0.15f*wire*cscale}
Cwvs vs vss {0.15f*wire*cscale}
.ends lane_bias
