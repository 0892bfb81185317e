* frontend: pad return loss and high-pass corner of rx_frontend
.include ../cells/rx_frontend.sp
.include ../cells/ctle_stage.sp
.param wire=1

* supplies and levels
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 0.45
Vmute mute 0 0
Vprecharge precharge 0 0

* port: 1 V AC behind 50 ohm at the pad's mean level
Vport port 0 dc 0.3 ac 1
Rport port pad 50

Xdut pad inp inn mute precharge vcm vdd vss rx_frontend

* lane wire loads
Cw_pad pad 0 {5f*wire*cscale}
Cw_inp inp 0 {1f*wire*cscale}
Cw_inn inn 0 {1f*wire*cscale}

* CTLE load, both stages at code 15
* Bench bias diode at 5 uA per fin, held by 1 pF as in the lane bias.
Ibn vdd vbn 20u
Nbn vbn vbn vss vss nmos_lvt l=20n nfin=4 adeo={4*1.2e-15} aseo={4*1.2e-15} pdeo={4*88n} pseo={4*88n}
Cbn vbn 0 1p
Cw_vbn vbn 0 {1f*wire*cscale}
Xctle1 inp inn midp midn vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vbn vdd vss ctle_stage
Xctle2 midp midn outp outn vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vbn vdd vss ctle_stage
Cw_midp midp 0 {1f*wire*cscale}
Cw_midn midn 0 {1f*wire*cscale}
Cw_outp outp 0 {6f*wire*cscale}
Cw_outn outn 0 {6f*wire*cscale}

.control
ac dec 20 1k 10g
set wr_singlescale
set wr_vecnames
wrdata frontend_ac.txt v(pad) v(inp) v(inn)
.endc

.end
