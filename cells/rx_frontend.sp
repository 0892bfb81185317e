* rx_frontend: split termination, AC coupling, line DC replica, mute and start-up precharge
.subckt rx_frontend pad inp inn mute precharge vcm vdd vss

* termination and pad
* 30 and 20 ohm put 0.4 of the line swing on the tap, 1.9 dB under an equal split. At ss_hot stage 1's
* gain moved by 16.9 % over the +-128 mV that 25 and 25 ohm gave at inp, and by 9.7 % over +-103 mV
Rtop pad tap {30*rscale}       $ upper part of the 50 ohm termination
Rbot tap vss {20*rscale}       $ lower part, the tap
Cpad pad vss {200f*cscale}     $ pad and ESD load

* coupling, bias and replica
Ccouple tap ac {1.6p*cscale}   $ with 194k of bias and replica, corner under 0.75 MHz at ff_cold
Rbias ac vcm {240k*rscale}     $ sets vcm on the coupled node, large for a low corner
Rrep ac rep {1meg*rscale}      $ replica low-pass, 80 kHz with Crep
Crep rep vss {2p*cscale}       $ holds the line DC level for inn

* mute complement
Nmute_invn muteb mute vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}  $ static, minimum drive
Nmute_invp muteb mute vdd vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}  $ static, minimum drive

* series switches, open in mute
Nser_pn ac muteb inp vss nmos_slvt l=20n nfin=32 adeo={32*1.2e-15} aseo={32*1.2e-15} pdeo={32*88n} pseo={32*88n}  $ 32 fins with the pmos, Ron under 470 ohm over 0.2-0.75 V at ss
Nser_pp ac mute inp vdd pmos_rvt l=20n nfin=32 adeo={32*1.2e-15} aseo={32*1.2e-15} pdeo={32*88n} pseo={32*88n}  $ rvt, ac swings past vdd at vcm 0.55 and an slvt leaks there
Nser_nn rep muteb inn vss nmos_slvt l=20n nfin=32 adeo={32*1.2e-15} aseo={32*1.2e-15} pdeo={32*88n} pseo={32*88n}  $ same as inp side, matched load and injection
Nser_np rep mute inn vdd pmos_rvt l=20n nfin=32 adeo={32*1.2e-15} aseo={32*1.2e-15} pdeo={32*88n} pseo={32*88n}  $ same as inp side

* precharge complement
Nprech_invn prechargeb precharge vss vss nmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}  $ static, minimum drive
Nprech_invp prechargeb precharge vdd vdd pmos_lvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}  $ static, minimum drive

* precharge switches, coupled node and replica to vcm at start-up
Npre_an ac precharge vcm vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}  $ 1 fin with the pmos is 7 to 22 kohm at every corner, 50 ns with Crep against the 1 us
Npre_ap ac prechargeb vcm vdd pmos_rvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}  $ rvt, off while ac swings past vdd; 1 fin injects under 1 uV into Ccouple
Npre_rn rep precharge vcm vss nmos_lvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}  $ same as the coupled node
Npre_rp rep prechargeb vcm vdd pmos_rvt l=20n nfin=1 adeo={1*1.2e-15} aseo={1*1.2e-15} pdeo={1*88n} pseo={1*88n}  $ same as the coupled node

* mute switches, tie inputs to vcm
Nmut_pn inp mute vcm vss nmos_slvt l=20n nfin=8 adeo={8*1.2e-15} aseo={8*1.2e-15} pdeo={8*88n} pseo={8*88n}  $ 8 fins, shunts the off series switch feedthrough
Nmut_pp inp muteb vcm vdd pmos_rvt l=20n nfin=8 adeo={8*1.2e-15} aseo={8*1.2e-15} pdeo={8*88n} pseo={8*88n}  $ rvt, off while inp swings past vdd
Nmut_nn inn mute vcm vss nmos_slvt l=20n nfin=8 adeo={8*1.2e-15} aseo={8*1.2e-15} pdeo={8*88n} pseo={8*88n}  $ same as inp side
Nmut_np inn muteb vcm vdd pmos_rvt l=20n nfin=8 adeo={8*1.2e-15} aseo={8*1.2e-15} pdeo={8*88n} pseo={8*88n}  $ same as inp side

* wire loads
Cw_pad pad vss {0.15f*wire*cscale}
Cw_tap tap vss {0.15f*wire*cscale}
Cw_ac ac vss {0.15f*wire*cscale}
Cw_rep rep vss {0.15f*wire*cscale}
Cw_inp inp vss {0.15f*wire*cscale}
Cw_inn inn vss {0.15f*wire*cscale}
Cw_mute mute vss {0.15f*wire*cscale}
Cw_muteb muteb vss {0.15f*wire*cscale}
Cw_precharge precharge vss {0.15f*wire*cscale}
Cw_prechargeb prechargeb vss {0.15f*wire*cscale}
Cw_vcm vcm vss {0.15f*wire*cscale}

.ends rx_frontend
