* frontend: pad return loss and high-pass corner of rx_frontend
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../cells/rx_frontend.sp
.param wire=1

* supplies and levels
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 0.45
Vmute mute 0 0

* port: 1 V AC behind 50 ohm at the pad's mean level
Vport port 0 dc 0.3 ac 1
Rport port pad 50

Xdut pad inp inn mute vcm vdd vss rx_frontend

* lane wire loads
Cw_pad pad 0 {5f*wire*cscale}
Cw_inp inp 0 {1f*wire*cscale}
Cw_inn inn 0 {1f*wire*cscale}

* first CTLE stage input, stand-in
Cin_p inp 0 4f
Cin_n inn 0 4f

.control
ac dec 20 1k 10g
set wr_singlescale
set wr_vecnames
wrdata frontend_ac.txt v(pad) v(inp) v(inn)
.endc

.end
