* logic_out: one rx_ctrl output pin into the lane, the kit's BUFx2 cell as transistors with its wire
.subckt logic_out a y vdd vss

* input stage, 2 fins as in the cell
Nan ab a vss vss nmos_rvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}
Nap ab a vdd vdd pmos_rvt l=20n nfin=2 adeo={2*1.2e-15} aseo={2*1.2e-15} pdeo={2*88n} pseo={2*88n}

* output stage, the cell's two 3-fin fingers
Nyn y ab vss vss nmos_rvt l=20n nfin=6 adeo={6*1.2e-15} aseo={6*1.2e-15} pdeo={6*88n} pseo={6*88n}
Nyp y ab vdd vdd pmos_rvt l=20n nfin=6 adeo={6*1.2e-15} aseo={6*1.2e-15} pdeo={6*88n} pseo={6*88n}

* route from rx_ctrl to the DAC, the 4 fF output load of rx_ctrl's constraints
* It is the design's own wire, so it doubles with the other wire loads
Cwab ab vss {0.15f*wire*cscale}
Cwy y vss {4f*wire*cscale}
.ends logic_out
