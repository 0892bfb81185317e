# cieq coax receiver lane

cieq receives 8 GBd NRZ from about 10 m of single-ended coax in an automotive camera link and hands 16-bit words at 500 MHz to the SoC. It is a pre-layout design on the ASAP7 predictive FinFET kit at 0.7 V. A two-stage CTLE and a loop-unrolled one-tap DFE equalise the line, an error slicer at the data level watches every bit, and the logic `rx_ctrl` trains the lane at power-up and keeps h1, the data level and the CTLE code tracking in the background while cable and silicon warm from −40 to 105 °C. The analog blocks are hand-drawn transistor schematics simulated with junction areas and estimated wire loads; none is laid out. The logic is synthesised, placed and routed through the kit's stock OpenROAD flow.

```
 pad -> rx_frontend (30 ohm + 20 ohm, AC-coupled at the tap, replica of the line's DC level, mute, precharge)
     -> ctle_stage x2 (CML, Rs/Cs, 15-unit thermometer Cs bank)
     -> sa_slicer x3 (+h1, -h1, error at dlev), each with thr_dac and trim_dac
     -> dfe_sel x2 (loop-unrolled selection of d, e retimed with it)
     -> deser_1to4 x2 -> dout[3:0], eout[3:0], ck2g
     -> rx_ctrl: word capture, PRBS7 check, offset calibration, sign-sign adaptation, sequencer, registers
 ck_in 8 GHz -> clk_buf -> ck_s (slicers, code_reg), ck_l -> clk_div /2, /4 -> ck2g
 rx_ctrl codes -> code_reg (h1 enables and CTLE lines, loaded in the slicers' reset phase) -> DACs, CTLE
```

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 0.7 V ± 5 % (0.665 to 0.735 V), one domain |
| Temperature | −40 to 105 °C, junction |
| Process corners | tt, ss and ff of the kit's BSIM-CMG models; resistors and capacitors, wire loads included, ± 15 % |
| Data rate | 8 GBd NRZ, UI 125 ps |
| Channel | 10 m of coax with two inline connectors, 13.0 to 13.5 dB at 4 GHz at −40 °C and 16.0 to 16.5 dB at 105 °C |
| Launch | 600 mVpp from a 50 Ω driver, 25 ps edges, DC-balanced pattern (PRBS7 in every bench) |
| Clock in | 8 GHz at `ck_in` through 100 Ω, edges of 15 ps; the lane divides it to 2 GHz (`ck2g`), the logic to 500 MHz (`wck`) |
| Reference | 10 µA into `iref` |

## Signal corners

| Corner | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| tt | tt | 0.70 V | 25 °C | 1.00 |
| ss_hot | ss | 0.665 V | 105 °C | 1.15 |
| ss_cold | ss | 0.665 V | −40 °C | 1.15 |
| ff_cold | ff | 0.735 V | −40 °C | 0.85 |

## Pins of the lane (`cells/rx_lane.sp`)

| Pin | Dir | Function |
|---|---|---|
| pad | in | Line input, terminated in 50 Ω to the coupled node |
| ck_in | in | 8 GHz clock |
| iref | in | 10 µA bias reference |
| mute, precharge | in | Front end muted (inp and inn to vcm); coupled node and replica precharged to vcm |
| sel0, sel1 | in | 00 DFE, 01 forces the +h1 slicer, 10 the −h1 slicer |
| code_load | in | Toggle from the logic; code_reg loads the registered lines in the next reset phase of the slicers |
| lct0 to lct14 | in | CTLE thermometer lines (registered) |
| lpp, lpn, lmp, lmn (7 each) | in | ±h1 threshold DAC steering enables (registered) |
| ep, en (7 each) | in | Error slicer threshold DAC enables |
| tpp, tpn, tmp, tmn, tep, ten (5 each) | in | Trim DAC enables of the three slicers |
| dout0 to dout3, eout0 to eout3 | out | Data and error nibbles, bit 0 the oldest, changing on the falling edge of ck2g |
| ck2g | out | 2 GHz nibble clock |
| vdd, vss | supply | 0.7 V |

## Pins of the logic (`rtl/rx_ctrl.sv`)

| Pin | Dir | Width | Function |
|---|---|---|---|
| ck2g | in | 1 | Nibble clock from the lane |
| rst_n | in | 1 | Asynchronous reset, active low |
| dout, eout | in | 4 each | Nibbles from the lane, captured on the rising edge of ck2g |
| wck | out | 1 | 500 MHz word clock |
| reg_we, reg_addr, reg_wdata, reg_rdata | in, in, in, out | 1, 6, 16, 16 | Register port on wck; reg_rdata is registered, one word of read latency |
| ctle_units, thr_*_enp/enn, trim_*_enp/enn | out | 15, 7, 5 | Decoded codes into the lane's pins above |
| code_load, mute, precharge, sel_mode | out | 1, 1, 1, 2 | Into the lane |

## Registers

All registers are 16 bits at word addresses on `wck`; `doc/logic.md` gives every field.

| Addr | Name | Use |
|---|---|---|
| 0x00 | CTRL | start, track enable, CTLE adaptation enable, blanking, h1 freeze, override, PRBS clear |
| 0x01 | STATUS | state, calibration fails, time-out, rail hits, PRBS lock, converged |
| 0x02 to 0x07 | CTLE, H1, DLEV, TRIM_P, TRIM_M, TRIM_E | codes in use; written, the override and start values |
| 0x08, 0x09 | STEP, BLOCK | adaptation shifts in training and tracking; thr_e block length and blanking |
| 0x0A to 0x0F | T_PRECHARGE, T_SETTLE, T_CAL, T_ADAPT, CAL_WORDS, H1_MAX | sequencer waits and time-outs in words, h1 limit |
| 0x10 to 0x13 | PRBS_ERR, PRBS_WORDS | PRBS7 error and word counts, 32 bits each |
| 0x14 | CONV_WORDS | convergence window |

Power-up runs precharge (1 µs), offset calibration with the front end muted, a 10 µs settle, adaptation until converged or timed out, then data with tracking on. Every state has a time-out, and each failure ends in a status bit.

## Performance

Transistor figures come from the schematic, model figures from the statistical model built from that corner's own block runs. The lane is a transistor simulation over 132 compared PRBS7 bits a corner and proves no low error rate. Rates from the model are estimates with 0.8 mV rms input noise and 1 ps rms clock jitter. Figures below come from the sign-off run of `.ci/run` on commit d988104 unless they name another run.

| Figure | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|
| PRBS7 errors over 132 bits, whole lane on the logic's codes | 0 | 0 | 0 | 0 | schematic, lane |
| Conditional eye at the +h1 / −h1 slicer input (mV) | 157 / 160 | 138 / 140 | 212 / 212 | 154 / 157 | schematic, lane |
| Energy (pJ/bit, clock buffers included) | 0.186 | 0.168 | 0.160 | 0.208 | schematic, lane |
| Model against transistors, eye (%) | 2.7 | 2.9 | 4.6 | 1.1 | lane |
| Tracking −40 → 105 °C against a fresh training at 105 °C (%) | 120.7 | 100.0 | 100.0 | 102.1 | model |
| Estimated vertical margin at 1e-12, 105 °C (mV) | 90 | 122 | 122 | 86 | model (estimate) |
| Slicer offset after trim, calibrated and read at the same corner, worst of 60 (mV) | 6.1 | 4.0 | 5.7 | 10.9 | schematic, 20 seeds |
| CTLE boost at code 15 (dB) | 17.3 | 16.3 | 19.4 | 17.0 | schematic |
| S11, 10 MHz to 4 GHz (dB) | −17.8 | −15.3 | −15.3 | −17.7 | schematic |

`doc/tracking.md` shows the tracking result over the drift and the transistor lane on the drifted codes.

## Specification rows

<!-- rows: generated by benches/datasheet_rows.py from a sign-off run, not edited by hand -->

Every row from `signoff run signoff/cieq.toml` in the sign-off run of commit d988104. Bold marks a missed limit; a blank cell is a corner the row does not run at.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Source, bench |
|---|---|---|---|---|---|---|---|
| flow_routing: violations after detailed routing | ≤ 0 | violations | 0 |  |  |  | layout, flow |
| flow_derate: timing derate applied early and late | ≥ 5 | % | 5 |  |  |  | layout, flow |
| setup_slow: worst setup slack, slow corner | ≥ 0 | ns | 0.0101 |  |  |  | layout, flow |
| hold_slow: worst hold slack, slow corner | ≥ 0 | ns | 0.0206 |  |  |  | layout, flow |
| setup_fast: worst setup slack, fast corner | ≥ 0 | ns | 0.1606 |  |  |  | layout, flow |
| hold_fast: worst hold slack, fast corner | ≥ 0 | ns | 0.0108 |  |  |  | layout, flow |
| prbs_typical: PRBS7 bit errors, transistor lane, typical corner | ≤ 0 | errors | 0 |  |  |  | schematic, lane |
| prbs_bits_typical: PRBS7 bits compared, transistor lane, typical corner | ≥ 127 | bits | 132 |  |  |  | schematic, lane |
| prbs_corners: PRBS7 bit errors, transistor lane with the codes that the logic found on the model | ≤ 0 | errors | 0 | 0 | 0 | 0 | schematic, lane |
| prbs_bits_corners: PRBS7 bits compared, transistor lane | ≥ 127 | bits | 132 | 132 | 132 | 132 | schematic, lane |
| eye_plus: conditional eye height at the +h1 slicer input, differential, transistor lane | ≥ 40 | mV | 156.7 | 137.8 | 211.9 | 154.3 | schematic, lane |
| eye_minus: conditional eye height at the -h1 slicer input, differential, transistor lane | ≥ 40 | mV | 159.7 | 140.3 | 212.1 | 157.4 | schematic, lane |
| energy: lane energy per bit with clock buffers, transistor lane | ≤ 1.5 | pJ/bit | 0.1863 |  |  |  | schematic, lane |
| agreement: model against transistors on the conditional eye height | ≤ 20 | % | 2.74 | 2.875 | 4.623 | 1.132 | schematic, lane |
| ctle_boost: CTLE gain at 4 GHz over its DC gain, highest code | ≥ 11 | dB | 17.3 | 16.3 | 19.36 | 16.98 | schematic, ctle |
| offset_trimmed: worst slicer offset after trim over the fixed-seed mismatch run | ≤ 12 | mV | 6.136 | 3.981 | 5.704 | 10.85 | schematic, slicer |
| offset_untrimmed (stretch): worst slicer offset before trim over the same run, reported | reported | mV | 58.06 | 51.98 | 46.77 | 64.31 | schematic, slicer |
| return_loss: worst S11 at the pad from 10 MHz to 4 GHz | ≤ -12 | dB | -17.76 | -15.27 | -15.26 | -17.74 | schematic, frontend |
| channel_cold: SPICE channel loss at 4 GHz at -40 C | 13 to 13.5 | dB |  |  | 13.22 | 13.22 | channel model, channel |
| channel_hot: SPICE channel loss at 4 GHz at 105 C | 16 to 16.5 | dB |  | 16.24 |  |  | channel model, channel |
| tracking: eye kept by background tracking after training at -40 C and drift to 105 C, against fresh training at 105 C | ≥ 80 | % | 120.7 | 100 | 100 | 102.1 | model, model |
| vertical_margin (stretch): estimated vertical margin at 1e-12, 0.8 mV rms input noise, 1 ps rms clock jitter, 105 C | ≥ 10 | mV |  | 122 |  |  | model, model |
| long_channel (stretch): model errors at 8 GBd over a channel that loses 19 dB at 4 GHz | ≤ 0 | errors |  | 0 |  |  | model, model |
| logic_bench: failed checks of the self-checking logic bench | ≤ 0 | failures | 0 |  |  |  | RTL and model, logic |
| logic_cases: cases run by the logic bench | ≥ 4 | cases | 10 |  |  |  | RTL and model, logic |
| reset_unknown: outputs unknown after reset | ≤ 0 | outputs | 0 |  |  |  | RTL, reset |
| code_step_disagree: +h1 slicer decisions around each code load that disagree with both static codes, h1 15-16 and 63-64 both ways (RR-1, RR-7) | ≤ 0 | decisions |  | 0 |  |  | schematic, code_step |
| code_step_lines: register outputs that do not hold the codes of the last load, read before the next bus change, 43 lines a load (SR-2, RR-3) | ≤ 0 | lines |  | 0 |  |  | schematic, code_step |
| code_step_enable_margin: latest +h1 enable line settled before the next rising edge of ck_s, with its DAC as load (RR-1) | ≥ 10 | ps |  | 45.61 |  |  | schematic, code_step |
| code_reg_lines: register outputs that do not hold the codes of the last load, read before the next bus change, 43 lines over 7 loads with the lane's ck_s load (SR-2, RR-3) | ≤ 0 | lines |  | 0 |  |  | schematic, code_reg |
| code_reg_enable_margin: latest +-h1 enable line settled before the next rising edge of ck_s, with both DACs and the lane's ck_s load (RR-1) | ≥ 10 | ps |  | 45.6 |  |  | schematic, code_reg |
| code_reg_start_margin: earliest enable line movement after the falling edge of ck_s; lines that leave later than this cannot settle 10 ps before ck_s rises, half a UI after the fall (RR-1) | ≤ 20 | ps |  | 2.048 |  |  | schematic, code_reg |
| code_step_disagree_wire2, wire = 2: +h1 slicer decisions around each code load that disagree with both static codes, wire loads doubled (BR-13) | ≤ 0 | decisions |  | 0 |  |  | schematic, code_step |
| code_step_lines_wire2, wire = 2: register outputs that do not hold the codes of the last load, wire loads doubled (BR-13) | ≤ 0 | lines |  | 0 |  |  | schematic, code_step |
| code_step_enable_margin_wire2, wire = 2: latest +h1 enable line settled before the next rising edge of ck_s, wire loads doubled (BR-13) | ≥ 10 | ps |  | 34.04 |  |  | schematic, code_step |
| code_reg_lines_wire2, wire = 2: register outputs that do not hold the codes of the last load, 43 lines over 7 loads, wire loads doubled (BR-13) | ≤ 0 | lines |  | 0 |  |  | schematic, code_reg |
| code_reg_enable_margin_wire2, wire = 2: latest +-h1 enable line settled before the next rising edge of ck_s, wire loads doubled (BR-13) | ≥ 10 | ps |  | 34.03 |  |  | schematic, code_reg |
| code_reg_start_margin_wire2, wire = 2: earliest enable line movement after the falling edge of ck_s, wire loads doubled (BR-13) | ≤ 20 | ps |  | 3.941 |  |  | schematic, code_reg |
| code_step_errors: PRBS7 errors of the transistor lane while code_reg loads CTLE 7-8 and h1 15-16 both ways (RR-4, RR-6) | ≤ 0 | errors | 0 | 0 |  |  | schematic, lane |
| tracking_slow: eye kept by background tracking after training at -40 C and drift to 105 C, against fresh training at 105 C, slow silicon | ≥ 80 | % |  | 100 |  |  | model, model |
| error_alignment: offset of the error stream against the data stream; e[k] must leave with d[k] (SR-1) | 0 | bits | 0 | 0 | 0 | 0 | schematic, lane |
| error_threshold_agreement: the lane's error-slicer threshold, found from e against the slicer input, against the model's theta_e from the dac bench (BR-12) | ≤ 5 | mV | 3.246 | 1.49 | 1.139 | **18.22** (missed) | schematic, lane |
| dac_monotonic: threshold DAC monotonic at every carry of both signs and to +-127 (LR-2) | ≥ 1 | flag | 1 | 1 | **0** (missed) | 1 | schematic, dac |
| dac_dnl: worst DNL of the threshold DAC over the carries of both signs (LR-2) | ≤ 1 | LSB | **4.244** (missed) | **3.373** (missed) | **1.681** (missed) | **5.054** (missed) | schematic, dac |
| dac_step: threshold step from the +-127 span, within 20 % of its 1.947 mV at tt (DR-2, LR-2) | 1.558 to 2.336 | mV | 2.293 | 2.293 | 1.673 | **2.402** (missed) | schematic, dac |
| slicer_memory: code-0 threshold after a high against after a low first decision | ≤ 0.5 | mV | 0 | 0 | 0 | 0 | schematic, dac |
| slicer_memory_codes: largest threshold shift between a run of 16 ones and a run of 16 zeros before the decision, at codes -127, 41, 47, 73 and 127, every level changing at the fall of ck_s (BR-15) | ≤ 0.5 | mV | 0.189 | **0.8185** (missed) | **0.6938** (missed) | 0.06362 | schematic, memory |
| fe_ctle_agreement: model against the front end and CTLE transient on the conditional eyes, at the model's centre (DR-1) | ≤ 20 | % | 3.994 | 4.46 | 5.181 | 2.165 | schematic, fe_ctle |
| fe_ctle_centre: model's eye centre against the front end and CTLE transient's, slicers in reset (LR-3) | ≤ 5 | ps | 1.953 | 3.906 | 0 | 0 | schematic, fe_ctle |
| fe_ctle_worst_diff: largest difference of any compared bit's slicer input, model against transistors (DR-1) | ≤ 25 | mV | 9.863 | 8.909 | 17.76 | 6.046 | schematic, fe_ctle |
| nibble_replay: rx_ctrl's PRBS7 checker, fed the lane's transistor nibbles, against the bench's own bit comparison (SR-4) | ≤ 0 | runs | 0 | 0 | 0 | 0 | schematic, lane |
| highpass_corner: high-pass corner of (inp - inn)/pad, which keeps baseline wander small (DR-7) | ≤ 1e+06 | Hz | 5.394e+05 | 4.097e+05 | 4.118e+05 | 7.431e+05 | schematic, frontend |
| baseline_wander: baseline wander on inp - inn with PRBS7, under 1 % of the 192 mV swing at inp that the 30 and 20 ohm tap leaves (DR-7) | ≤ 1.92 | mV | 0.865 | 0.7336 | 0.7136 | 1.044 | schematic, frontend_wander |
| mute_residual: peak differential at the CTLE input in mute with PRBS7 on the pad (SR-3) | ≤ 1 | mV | 0.003888 | 0.02604 | 0.009055 | 4.595e-05 | schematic, frontend_mute |
| startup_release: inp and inn against vcm at release of mute, from empty capacitors after 1 us of precharge (CR-1) | ≤ 5 | mV | 0.04449 | 0.01527 | 0.01517 | 0.1306 | schematic, startup |
| stage1_linear_range: input range of CTLE stage 1 with its gain within 10 %, vcm +-150 mV (DR-1, LR-7) | ≥ 300 | mV | 325 | **289** (missed) | **252** (missed) | 341 | schematic, ctle_dc |
| stage1_linear_range_ff_hot, vdd = 0.665, temp = 105: input range of CTLE stage 1 with its gain within 10 %, fast silicon at 0.665 V and 105 C (DR-1) | ≥ 300 | mV |  |  |  | **290** (missed) | schematic, ctle_dc |
| stage1_gain_at_swing: largest change of CTLE stage 1's incremental gain over vcm +- the real peak swing at inp, PRBS7 through the 13 dB channel (DR-1, BR-14) | ≤ 10 | % | 5.033 | 9.67 | 7.995 | 3.534 | schematic, ctle_dc |
| stage1_gain_at_swing_ff_hot, vdd = 0.665, temp = 105: largest change of CTLE stage 1's incremental gain over vcm +- the real peak swing at inp, fast silicon at 0.665 V and 105 C (BR-14) | ≤ 10 | % |  |  |  | 6.052 | schematic, ctle_dc |
| stage2_gain_at_swing: largest change of CTLE stage 2's incremental gain over the input that stage 1 hands it at the real swing, common-mode shift included (TR-4) | ≤ 10 | % | 8.294 | **13.7** (missed) | 4.845 | 5.445 | schematic, ctle_dc |
| select_disagree: wrong decisions of dfe_sel with qp and qm disagreeing for one UI, after a 1 and after a 0 (DR-6) | ≤ 0 | errors |  |  | 0 | 0 | schematic, dfe_sel |
| nibble_order: nibble bits out of order (q0 the oldest) or out of time with ck2g (SR-4) | ≤ 0 | errors | 0 | 0 | 0 | 0 | schematic, deser |
| nibble_order_wire2, wire = 2: nibble order and timing with every wire load doubled (LR-6) | ≤ 0 | errors | 0 | 0 | 0 | 0 | schematic, deser |
| dfe_loop_margin, wire = 2: DFE loop margin from the slicer clock to the select settled at the mux, wire loads doubled (LR-5) | ≥ 0 | ps | 74.69 | 49.31 | 59.73 | 90.81 | schematic, dfe_loop |
| dfe_race_margin, wire = 2: dfe_sel's master closed before the new select first moves its input, wire loads doubled (LR-5) | ≥ 0 | ps | 20.35 | 28 | 26.05 | 14.52 | schematic, dfe_loop |
| divider_start: divide-by-2 and divide-by-4 edges missing or extra from the first clock edge | ≤ 0 | errors | 0 | 0 | 0 | 0 | schematic, deser |
| divider_start_wire2, wire = 2: divide-by-2 and divide-by-4 edges missing or extra from the first clock edge, wire loads doubled (LR-6) | ≤ 0 | errors | 0 | 0 | 0 | 0 | schematic, deser |
| flow_unclocked_endpoints: register clock pins that no clock reaches and endpoints without a timing constraint, worse of the slow and fast corners | ≤ 0 | endpoints | 0 |  |  |  | layout, flow |

<!-- end of generated rows -->

## Logic layout

rx_ctrl goes through the kit's stock OpenROAD flow (`flow/run.sh`, ORFS on asap7) with synthesis at the slow Liberty corner, both corners repaired, a 5 % early and late derate, and the nibble inputs budgeted from the deser bench's simulation (−1.5 to +4.8 ps after the falling edge of ck2g over the four corners). rst_n is a false path, because it is released inside the logic by its synchronisers. Each corner is then timed alone on the routed design, which also counts the register clock pins that no clock reaches and the endpoints without a constraint (flow bench, layout, the sign-off run of .ci/run on a fresh clone of commit 53f0072).

| Figure | Slow | Fast |
|---|---|---|
| Setup slack (ns) | +0.010 | +0.161 |
| Hold slack (ns) | +0.021 | +0.011 |
| Unclocked clock pins and unconstrained endpoints | 0 | 0 |

The design routes with no violation in 6537 cells and 876.4 µm² (fillers and taps aside) at 55 % utilisation. The flow took 1081 s on 4 threads alone (`bash flow/run.sh` on commit bdd2906), most of it in detailed routing, and took 1957 s in the sign-off run, where it shares the cores with every other bench.

A register read has one word of latency: `reg_rdata` shows the address that was on `reg_addr` at the last rising edge of `wck`. The adaptation loop closes 5 + L words after the word register takes the word that voted, for a lane latency of L words from `code_load` to the first word decided on the new code (7 words at the lane's L = 2), and the blanking after each code load must be at least L + 2 words (BLOCK[15:8], reset value 4).

![rx_ctrl routed](plots/rx_ctrl_layout.png)

## Energy by block

At tt the lane draws 0.181 pJ a bit, 1.45 mW at 8 GBd, with its clock buffer (lane bench, schematic, 132 bits). The deser bench, which has the clock path and the selecting and deserialising flip-flops on their own supply, gives the clocked part at tt:

| Block | Power at tt (µW) |
|---|---|
| clk_buf (ck_s and ck_l) | 238 |
| clk_div | 22 |
| deser_1to4, data and error | 18, 21 |
| dfe_sel, data and error | 7, 9 |
| Front end, CTLE stages, slicers with their DACs, code_reg and bias (the rest of the lane's 1450) | about 1135 |

The rest is not separated by block, because the lane deck has one supply.

## Wire loads

Every wire load of the lane is a value times `{wire}`, and `doc/wire_loads.md` reruns every bench at every corner with all of them doubled (study against the code and sign-off run of commit 89b4eaa). The DFE loop keeps 48.8 ps of loop margin at ss_hot and 14.5 ps of master-slave race margin at ff_cold with doubled loads, and with its feedback wire doubled again it fails first at ss_hot. The lane with doubled loads is error-free at all four corners. code_reg loads only 1 of 9 code steps at ss_hot there, and slicer memory, the divider's start check and the DAC's monotonicity miss at some corners; `signoff/pending` and the study list them.

## Design review in brief

`doc/design_review.rst` gives each finding with its fix and covering test.

| ID | Finding | Fix |
|---|---|---|
| DR-1, LR-3, LR-7 | Stage 1 takes the whole single-ended swing; the first model was small-signal | Replica input, large-signal model of each stage; stage 1 range still short at ss (pending) |
| DR-2, LR-2, CR-5 | Error slicer code past its DAC; DAC not monotonic | DAC current from a StrongARM replica; DNL at every corner, the step at ff_cold and monotonicity at ss_cold still missed (pending) |
| DR-4, DR-5, DR-9 | Adaptation blind or biased | Threshold-dependent eye, sign rules, blanking after each switch |
| DR-6, LR-5 | Select latch rings; loop overlap | Edge-triggered dfe_sel; loop and race margins checked with doubled wire |
| DR-7 | Baseline wander | High-pass corner under 1 MHz, wander under 1 % |
| SR-1, CR-3 | Error stream one bit ahead | e retimed through its own dfe_sel; offset checked in the lane |
| SR-2, CR-2, RR-1 to RR-7 | Codes changing under data | Logic decode, code_reg loading in the reset phase, code-step benches |
| SR-3, CR-1, RR-8, RR-9 | Mute and start-up | Series gates, precharge of the coupled node and replica |
| SR-4, LR-6 | Nibble order and timing | q0 oldest, falling-edge launch, deser bench at doubled wire |

## Plots

![channel loss](plots/channel_loss.png) ![slicer input, tt](plots/eye_tt.png) ![training trace, tt](plots/training_tt.png) ![codes and margin over the drift, ss](plots/tracking_ss.png)

## Not met

`signoff/pending` lists every row not met and every part not built, with its best figure. In the sign-off run of d988104 these are the DAC's DNL at every corner, its step at ff_cold and its monotonicity at ss_cold, the slicer's threshold shift after long runs at ±127 at ss_hot and ss_cold (0.82 and 0.69 mV), the error slicer's threshold 18.2 mV above the model's at ff_cold, CTLE stage 1's input range of ±150 mV (out of reach, its three attempts in `doc/attempts/`), stage 2's gain over its real input at ss_hot, the lane's CPU time against the plan, and the flow's time, which keeps `.ci/run` over its 30 minutes. The DAC step over mismatch seeds is not built yet.
