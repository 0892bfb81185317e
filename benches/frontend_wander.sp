* frontend_wander: baseline wander of rx_frontend under PRBS7
.include ../cells/rx_frontend.sp
.include ../cells/ctle_stage.sp
.param wire=1

* supplies and levels
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 0.45
Vmute mute 0 0
Vprecharge precharge 0 0

* driver straight into the pad, 50 ohm, 0 to 1.2 V open circuit, 25 ps edges
* Three periods of PRBS7 (x^7 + x^6 + 1, register all ones) from 0.5 ns, UI 125 ps,
* idling at the pattern mean so that the coupling starts settled.
* Points from model.frontend_wave.pwl_text(prbs7(381), 0.5e-9, per_line=8).
Vdrv drv 0 dc 0.604724 ac 1 pwl(
+ 0.000p 0.604724 484.375p 0.604724 515.625p 0 1234.375p 0 1265.625p 1.2 1359.375p 1.2 1390.625p 0 1984.375p 0
+ 2015.625p 1.2 2234.375p 1.2 2265.625p 0 2734.375p 0 2765.625p 1.2 2859.375p 1.2 2890.625p 0 2984.375p 0
+ 3015.625p 1.2 3109.375p 1.2 3140.625p 0 3484.375p 0 3515.625p 1.2 3984.375p 1.2 4015.625p 0 4234.375p 0
+ 4265.625p 1.2 4359.375p 1.2 4390.625p 0 4734.375p 0 4765.625p 1.2 4859.375p 1.2 4890.625p 0 4984.375p 0
+ 5015.625p 1.2 5234.375p 1.2 5265.625p 0 5484.375p 0 5515.625p 1.2 5859.375p 1.2 5890.625p 0 5984.375p 0
+ 6015.625p 1.2 6109.375p 1.2 6140.625p 0 6234.375p 0 6265.625p 1.2 6359.375p 1.2 6390.625p 0 6609.375p 0
+ 6640.625p 1.2 7234.375p 1.2 7265.625p 0 7359.375p 0 7390.625p 1.2 7484.375p 1.2 7515.625p 0 7984.375p 0
+ 8015.625p 1.2 8359.375p 1.2 8390.625p 0 8734.375p 0 8765.625p 1.2 8859.375p 1.2 8890.625p 0 9109.375p 0
+ 9140.625p 1.2 9234.375p 1.2 9265.625p 0 9484.375p 0 9515.625p 1.2 9734.375p 1.2 9765.625p 0 9859.375p 0
+ 9890.625p 1.2 10109.375p 1.2 10140.625p 0 10234.375p 0 10265.625p 1.2 10359.375p 1.2 10390.625p 0 10484.375p 0
+ 10515.625p 1.2 10734.375p 1.2 10765.625p 0 10859.375p 0 10890.625p 1.2 11359.375p 1.2 11390.625p 0 11484.375p 0
+ 11515.625p 1.2 11734.375p 1.2 11765.625p 0 12109.375p 0 12140.625p 1.2 12359.375p 1.2 12390.625p 0 12484.375p 0
+ 12515.625p 1.2 12609.375p 1.2 12640.625p 0 12859.375p 0 12890.625p 1.2 12984.375p 1.2 13015.625p 0 13109.375p 0
+ 13140.625p 1.2 13484.375p 1.2 13515.625p 0 13609.375p 0 13640.625p 1.2 13984.375p 1.2 14015.625p 0 14234.375p 0
+ 14265.625p 1.2 14484.375p 1.2 14515.625p 0 14734.375p 0 14765.625p 1.2 14859.375p 1.2 14890.625p 0 14984.375p 0
+ 15015.625p 1.2 15109.375p 1.2 15140.625p 0 15234.375p 0 15265.625p 1.2 15359.375p 1.2 15390.625p 0 15484.375p 0
+ 15515.625p 1.2 16359.375p 1.2 16390.625p 0 17109.375p 0 17140.625p 1.2 17234.375p 1.2 17265.625p 0 17859.375p 0
+ 17890.625p 1.2 18109.375p 1.2 18140.625p 0 18609.375p 0 18640.625p 1.2 18734.375p 1.2 18765.625p 0 18859.375p 0
+ 18890.625p 1.2 18984.375p 1.2 19015.625p 0 19359.375p 0 19390.625p 1.2 19859.375p 1.2 19890.625p 0 20109.375p 0
+ 20140.625p 1.2 20234.375p 1.2 20265.625p 0 20609.375p 0 20640.625p 1.2 20734.375p 1.2 20765.625p 0 20859.375p 0
+ 20890.625p 1.2 21109.375p 1.2 21140.625p 0 21359.375p 0 21390.625p 1.2 21734.375p 1.2 21765.625p 0 21859.375p 0
+ 21890.625p 1.2 21984.375p 1.2 22015.625p 0 22109.375p 0 22140.625p 1.2 22234.375p 1.2 22265.625p 0 22484.375p 0
+ 22515.625p 1.2 23109.375p 1.2 23140.625p 0 23234.375p 0 23265.625p 1.2 23359.375p 1.2 23390.625p 0 23859.375p 0
+ 23890.625p 1.2 24234.375p 1.2 24265.625p 0 24609.375p 0 24640.625p 1.2 24734.375p 1.2 24765.625p 0 24984.375p 0
+ 25015.625p 1.2 25109.375p 1.2 25140.625p 0 25359.375p 0 25390.625p 1.2 25609.375p 1.2 25640.625p 0 25734.375p 0
+ 25765.625p 1.2 25984.375p 1.2 26015.625p 0 26109.375p 0 26140.625p 1.2 26234.375p 1.2 26265.625p 0 26359.375p 0
+ 26390.625p 1.2 26609.375p 1.2 26640.625p 0 26734.375p 0 26765.625p 1.2 27234.375p 1.2 27265.625p 0 27359.375p 0
+ 27390.625p 1.2 27609.375p 1.2 27640.625p 0 27984.375p 0 28015.625p 1.2 28234.375p 1.2 28265.625p 0 28359.375p 0
+ 28390.625p 1.2 28484.375p 1.2 28515.625p 0 28734.375p 0 28765.625p 1.2 28859.375p 1.2 28890.625p 0 28984.375p 0
+ 29015.625p 1.2 29359.375p 1.2 29390.625p 0 29484.375p 0 29515.625p 1.2 29859.375p 1.2 29890.625p 0 30109.375p 0
+ 30140.625p 1.2 30359.375p 1.2 30390.625p 0 30609.375p 0 30640.625p 1.2 30734.375p 1.2 30765.625p 0 30859.375p 0
+ 30890.625p 1.2 30984.375p 1.2 31015.625p 0 31109.375p 0 31140.625p 1.2 31234.375p 1.2 31265.625p 0 31359.375p 0
+ 31390.625p 1.2 32234.375p 1.2 32265.625p 0 32984.375p 0 33015.625p 1.2 33109.375p 1.2 33140.625p 0 33734.375p 0
+ 33765.625p 1.2 33984.375p 1.2 34015.625p 0 34484.375p 0 34515.625p 1.2 34609.375p 1.2 34640.625p 0 34734.375p 0
+ 34765.625p 1.2 34859.375p 1.2 34890.625p 0 35234.375p 0 35265.625p 1.2 35734.375p 1.2 35765.625p 0 35984.375p 0
+ 36015.625p 1.2 36109.375p 1.2 36140.625p 0 36484.375p 0 36515.625p 1.2 36609.375p 1.2 36640.625p 0 36734.375p 0
+ 36765.625p 1.2 36984.375p 1.2 37015.625p 0 37234.375p 0 37265.625p 1.2 37609.375p 1.2 37640.625p 0 37734.375p 0
+ 37765.625p 1.2 37859.375p 1.2 37890.625p 0 37984.375p 0 38015.625p 1.2 38109.375p 1.2 38140.625p 0 38359.375p 0
+ 38390.625p 1.2 38984.375p 1.2 39015.625p 0 39109.375p 0 39140.625p 1.2 39234.375p 1.2 39265.625p 0 39734.375p 0
+ 39765.625p 1.2 40109.375p 1.2 40140.625p 0 40484.375p 0 40515.625p 1.2 40609.375p 1.2 40640.625p 0 40859.375p 0
+ 40890.625p 1.2 40984.375p 1.2 41015.625p 0 41234.375p 0 41265.625p 1.2 41484.375p 1.2 41515.625p 0 41609.375p 0
+ 41640.625p 1.2 41859.375p 1.2 41890.625p 0 41984.375p 0 42015.625p 1.2 42109.375p 1.2 42140.625p 0 42234.375p 0
+ 42265.625p 1.2 42484.375p 1.2 42515.625p 0 42609.375p 0 42640.625p 1.2 43109.375p 1.2 43140.625p 0 43234.375p 0
+ 43265.625p 1.2 43484.375p 1.2 43515.625p 0 43859.375p 0 43890.625p 1.2 44109.375p 1.2 44140.625p 0 44234.375p 0
+ 44265.625p 1.2 44359.375p 1.2 44390.625p 0 44609.375p 0 44640.625p 1.2 44734.375p 1.2 44765.625p 0 44859.375p 0
+ 44890.625p 1.2 45234.375p 1.2 45265.625p 0 45359.375p 0 45390.625p 1.2 45734.375p 1.2 45765.625p 0 45984.375p 0
+ 46015.625p 1.2 46234.375p 1.2 46265.625p 0 46484.375p 0 46515.625p 1.2 46609.375p 1.2 46640.625p 0 46734.375p 0
+ 46765.625p 1.2 46859.375p 1.2 46890.625p 0 46984.375p 0 47015.625p 1.2 47109.375p 1.2 47140.625p 0 47234.375p 0
+ 47265.625p 1.2
+ )
Rdrv drv pad 50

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
set wr_singlescale
set wr_vecnames
ac dec 20 1k 10g
wrdata frontend_wander_ac.txt v(pad) v(inp) v(inn) v(xdut.tap)
* wander reads within 2 % of a 1 ps step at every corner, for a third of the CPU
tran 1p 48.2n 0 2.993p
wrdata frontend_wander_tran.txt v(pad) v(inp) v(inn) v(xdut.tap)
.endc

.end
