* rx_lane: the cieq receiver lane, leaf blocks wired with their inter-block wire loads
* DAC enables and CTLE lines arrive decoded from the logic (lct thermometer, lpp/lpn +h1, lmp/lmn -h1,
* ep/en error, tpp/tpn tmp/tmn tep/ten trims), so no DAC in the lane carries decode gates
* The code lines come after the supplies, because ngspice 45 renames any port from the 100th on that
* shares its name with a parameter, which turned vdd into {vdd} and left the whole lane unpowered
.subckt rx_lane pad ck_in iref mute precharge sel0 sel1 code_load
+ dout0 dout1 dout2 dout3 eout0 eout1 eout2 eout3 ck2g vdd vss
+ lct0 lct1 lct2 lct3 lct4 lct5 lct6 lct7 lct8 lct9 lct10 lct11 lct12 lct13 lct14
+ lpp0 lpp1 lpp2 lpp3 lpp4 lpp5 lpp6 lpn0 lpn1 lpn2 lpn3 lpn4 lpn5 lpn6
+ lmp0 lmp1 lmp2 lmp3 lmp4 lmp5 lmp6 lmn0 lmn1 lmn2 lmn3 lmn4 lmn5 lmn6
+ ep0 ep1 ep2 ep3 ep4 ep5 ep6 en0 en1 en2 en3 en4 en5 en6
+ tpp0 tpp1 tpp2 tpp3 tpp4 tpn0 tpn1 tpn2 tpn3 tpn4 tmp0 tmp1 tmp2 tmp3 tmp4 tmn0 tmn1 tmn2 tmn3 tmn4
+ tep0 tep1 tep2 tep3 tep4 ten0 ten1 ten2 ten3 ten4

* bias and front end
xbias iref vcm vbn vbdac vdd vss lane_bias
xfe pad inp inn mute precharge vcm vdd vss rx_frontend
cpad pad vss {5f*wire*cscale}
cvcm vcm vss {1f*wire*cscale}
cvbn vbn vss {1f*wire*cscale}
cvbdac vbdac vss {1f*wire*cscale}
cinp inp vss {1f*wire*cscale}
cinn inn vss {1f*wire*cscale}

* code registers: the CTLE lines and the +-h1 enables, loaded together in the slicers' reset phase
xreg code_load ck_in ck2g ck_s
+ lct0 lct1 lct2 lct3 lct4 lct5 lct6 lct7 lct8 lct9 lct10 lct11 lct12 lct13 lct14
+ lpp0 lpp1 lpp2 lpp3 lpp4 lpp5 lpp6 lpn0 lpn1 lpn2 lpn3 lpn4 lpn5 lpn6
+ lmp0 lmp1 lmp2 lmp3 lmp4 lmp5 lmp6 lmn0 lmn1 lmn2 lmn3 lmn4 lmn5 lmn6
+ ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14
+ pp0 pp1 pp2 pp3 pp4 pp5 pp6 pn0 pn1 pn2 pn3 pn4 pn5 pn6
+ mp0 mp1 mp2 mp3 mp4 mp5 mp6 mn0 mn1 mn2 mn3 mn4 mn5 mn6
+ vdd vss code_reg
ccl code_load vss {1f*wire*cscale}
* each CTLE line runs to both stages
cct0 ct0 vss {2*1f*wire*cscale}
cct1 ct1 vss {2*1f*wire*cscale}
cct2 ct2 vss {2*1f*wire*cscale}
cct3 ct3 vss {2*1f*wire*cscale}
cct4 ct4 vss {2*1f*wire*cscale}
cct5 ct5 vss {2*1f*wire*cscale}
cct6 ct6 vss {2*1f*wire*cscale}
cct7 ct7 vss {2*1f*wire*cscale}
cct8 ct8 vss {2*1f*wire*cscale}
cct9 ct9 vss {2*1f*wire*cscale}
cct10 ct10 vss {2*1f*wire*cscale}
cct11 ct11 vss {2*1f*wire*cscale}
cct12 ct12 vss {2*1f*wire*cscale}
cct13 ct13 vss {2*1f*wire*cscale}
cct14 ct14 vss {2*1f*wire*cscale}
cpp0 pp0 vss {1f*wire*cscale}
cpp1 pp1 vss {1f*wire*cscale}
cpp2 pp2 vss {1f*wire*cscale}
cpp3 pp3 vss {1f*wire*cscale}
cpp4 pp4 vss {1f*wire*cscale}
cpp5 pp5 vss {1f*wire*cscale}
cpp6 pp6 vss {1f*wire*cscale}
cpn0 pn0 vss {1f*wire*cscale}
cpn1 pn1 vss {1f*wire*cscale}
cpn2 pn2 vss {1f*wire*cscale}
cpn3 pn3 vss {1f*wire*cscale}
cpn4 pn4 vss {1f*wire*cscale}
cpn5 pn5 vss {1f*wire*cscale}
cpn6 pn6 vss {1f*wire*cscale}
cmp0 mp0 vss {1f*wire*cscale}
cmp1 mp1 vss {1f*wire*cscale}
cmp2 mp2 vss {1f*wire*cscale}
cmp3 mp3 vss {1f*wire*cscale}
cmp4 mp4 vss {1f*wire*cscale}
cmp5 mp5 vss {1f*wire*cscale}
cmp6 mp6 vss {1f*wire*cscale}
cmn0 mn0 vss {1f*wire*cscale}
cmn1 mn1 vss {1f*wire*cscale}
cmn2 mn2 vss {1f*wire*cscale}
cmn3 mn3 vss {1f*wire*cscale}
cmn4 mn4 vss {1f*wire*cscale}
cmn5 mn5 vss {1f*wire*cscale}
cmn6 mn6 vss {1f*wire*cscale}

* CTLE, two stages on one thermometer code
xctle1 inp inn midp midn ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 vbn vdd vss ctle_stage
xctle2 midp midn outp outn ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 vbn vdd vss ctle_stage
cmidp midp vss {1f*wire*cscale}
cmidn midn vss {1f*wire*cscale}
* one 2 fF branch to each of the three slicers
coutp outp vss {3*2f*wire*cscale}
coutn outn vss {3*2f*wire*cscale}

* clocks
xckbuf ck_in ck_s ck_l vdd vss clk_buf
cckin ck_in vss {1f*wire*cscale}
* three slicers and the code registers on ck_s; two selecting flip-flops, the divider and two deserialisers on ck_l
ccks ck_s vss {4*3f*wire*cscale}
cckl ck_l vss {5*3f*wire*cscale}
xdiv ck_l ck4g ck2g vdd vss clk_div
cck4g ck4g vss {1f*wire*cscale}
* to the logic and to the code registers
cck2g ck2g vss {2*1f*wire*cscale}

* +h1 slicer
xsp outp outn ck_s qp qpb intp_a intp_b vdd vss sa_slicer
xthrp pp0 pp1 pp2 pp3 pp4 pp5 pp6 pn0 pn1 pn2 pn3 pn4 pn5 pn6 intp_a intp_b ck_s vbdac vdd vss thr_dac
xtrimp tpp0 tpp1 tpp2 tpp3 tpp4 tpn0 tpn1 tpn2 tpn3 tpn4 intp_a intp_b ck_s vbdac vdd vss trim_dac

* -h1 slicer
xsm outp outn ck_s qm qmb intm_a intm_b vdd vss sa_slicer
xthrm mp0 mp1 mp2 mp3 mp4 mp5 mp6 mn0 mn1 mn2 mn3 mn4 mn5 mn6 intm_a intm_b ck_s vbdac vdd vss thr_dac
xtrimm tmp0 tmp1 tmp2 tmp3 tmp4 tmn0 tmn1 tmn2 tmn3 tmn4 intm_a intm_b ck_s vbdac vdd vss trim_dac

* error slicer at the data level
xse outp outn ck_s qe qeb inte_a inte_b vdd vss sa_slicer
xthre ep0 ep1 ep2 ep3 ep4 ep5 ep6 en0 en1 en2 en3 en4 en5 en6 inte_a inte_b ck_s vbdac vdd vss thr_dac
xtrime tep0 tep1 tep2 tep3 tep4 ten0 ten1 ten2 ten3 ten4 inte_a inte_b ck_s vbdac vdd vss trim_dac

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
