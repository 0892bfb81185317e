* rx_lane: the cieq receiver lane, leaf blocks wired with their inter-block wire loads
.subckt rx_lane pad ck_in iref mute sel0 sel1
+ ctle0 ctle1 ctle2 ctle3
+ thrp0 thrp1 thrp2 thrp3 thrp4 thrp5 thrp6 thrp7
+ thrm0 thrm1 thrm2 thrm3 thrm4 thrm5 thrm6 thrm7
+ thre0 thre1 thre2 thre3 thre4 thre5 thre6 thre7
+ trimp0 trimp1 trimp2 trimp3 trimp4 trimp5
+ trimm0 trimm1 trimm2 trimm3 trimm4 trimm5
+ trime0 trime1 trime2 trime3 trime4 trime5
+ dout0 dout1 dout2 dout3 eout0 eout1 eout2 eout3 ck2g vdd vss

* bias and front end
xbias iref vcm vbn vbdac vdd vss lane_bias
xfe pad inp inn mute vcm vdd vss rx_frontend
cpad pad vss {5f*wire*cscale}
cvcm vcm vss {1f*wire*cscale}
cvbn vbn vss {1f*wire*cscale}
cvbdac vbdac vss {1f*wire*cscale}
cinp inp vss {1f*wire*cscale}
cinn inn vss {1f*wire*cscale}

* CTLE, two stages on one code
xctle1 inp inn midp midn ctle0 ctle1 ctle2 ctle3 vbn vdd vss ctle_stage
xctle2 midp midn outp outn ctle0 ctle1 ctle2 ctle3 vbn vdd vss ctle_stage
cmidp midp vss {1f*wire*cscale}
cmidn midn vss {1f*wire*cscale}
* one 2 fF branch to each of the three slicers
coutp outp vss {3*2f*wire*cscale}
coutn outn vss {3*2f*wire*cscale}

* clocks
xckbuf ck_in ck_s ck_l vdd vss clk_buf
cckin ck_in vss {1f*wire*cscale}
* three slicers on ck_s; two selecting flip-flops, the divider and two deserialisers on ck_l
ccks ck_s vss {3*3f*wire*cscale}
cckl ck_l vss {5*3f*wire*cscale}
xdiv ck_l ck4g ck2g vdd vss clk_div
cck4g ck4g vss {1f*wire*cscale}
cck2g ck2g vss {1f*wire*cscale}

* +h1 slicer
xsp outp outn ck_s qp qpb intp_a intp_b vdd vss sa_slicer
xthrp thrp0 thrp1 thrp2 thrp3 thrp4 thrp5 thrp6 thrp7 intp_a intp_b ck_s vbdac vdd vss thr_dac
xtrimp trimp0 trimp1 trimp2 trimp3 trimp4 trimp5 intp_a intp_b ck_s vbdac vdd vss trim_dac

* -h1 slicer
xsm outp outn ck_s qm qmb intm_a intm_b vdd vss sa_slicer
xthrm thrm0 thrm1 thrm2 thrm3 thrm4 thrm5 thrm6 thrm7 intm_a intm_b ck_s vbdac vdd vss thr_dac
xtrimm trimm0 trimm1 trimm2 trimm3 trimm4 trimm5 intm_a intm_b ck_s vbdac vdd vss trim_dac

* error slicer at the data level
xse outp outn ck_s qe qeb inte_a inte_b vdd vss sa_slicer
xthre thre0 thre1 thre2 thre3 thre4 thre5 thre6 thre7 inte_a inte_b ck_s vbdac vdd vss thr_dac
xtrime trime0 trime1 trime2 trime3 trime4 trime5 inte_a inte_b ck_s vbdac vdd vss trim_dac

* slicer outputs into the selecting flip-flops (DFE feedback)
cqp qp vss {2f*wire*cscale}
cqm qm vss {2f*wire*cscale}
cqe qe vss {2f*wire*cscale}
cqpb qpb vss {1f*wire*cscale}
cqmb qmb vss {1f*wire*cscale}
cqeb qeb vss {1f*wire*cscale}

* selecting flip-flop for d, and the same cell retiming e so that e[k] leaves with d[k]
xsel qp qm ck_l sel0 sel1 d vdd vss dfe_sel
xeret qe qe ck_l vss vss e vdd vss dfe_sel
cd d vss {1f*wire*cscale}
ce e vss {1f*wire*cscale}

* deserialisers
xdesd d ck_l ck4g ck2g dout0 dout1 dout2 dout3 vdd vss deser_1to4
xdese e ck_l ck4g ck2g eout0 eout1 eout2 eout3 vdd vss deser_1to4
.ends rx_lane
