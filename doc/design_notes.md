# Design notes

Each design failure met on the way, with its cause and its fix. Every figure is from the schematic unless it says model, made by the section's own bench at the corner given: the channel by `benches/channel.py` and the fit script of `model/channel.py`, the front end by `frontend.sp`, `frontend_mute.sp` and `frontend_wander.sp`, the CTLE by `ctle.sp` and `ctle_dc.sp`, the slicer by `slicer_step.sp` and then `benches/dac.py`, the clocked blocks by `dfe_sel.sp` and `deser.sp`, the model by `benches/fe_ctle.py` and `python -m model.agreement`, the logic by `tests/rtl` and `benches/logic.py`, and the lane by `benches/lane.py` over 136 to 156 compared bits.

## Channel

**Fit residual stuck near 0.03 at high frequency.** The first vector fits had a constant term and a DC constraint, and the fitter moved the DC correction into the constant. We now fit strictly proper (no constant) and put the DC condition on the residues.

**Fit errors of 0.01 to 0.1 that moved from run to run.** The dielectric model keeps shortening the delay up to 1 THz, so taking out the lossless delay or the 20 GHz phase delay left 20 to 50 ps for the fit. We take out the phase delay at 100 GHz, which brings the worst error to about 1e-3.

**Skin loss hard to fit at low frequency.** R = Rdc + Rs·sqrt(f) has an infinite slope at DC. We use the causal form Rdc·sqrt(1 + jf/f_skin), which grows as sqrt(f) above f_skin.

**Delay estimate with the wrong sign.** Unwrapping the phase of a 50 ns line on a 10 MHz grid aliases, since each step is exactly π. The delay now comes from the propagation constant.

## Front end

**High-pass corner close to its budget.** With 1.5 pF and 200 kΩ the corner was 905 kHz at ff_cold, only 10 % under 1 MHz, because the replica's 1 MΩ also loads the coupled node. 1.6 pF and 240 kΩ give 743 kHz.

**Mute switch leakage at ss_hot.** The coupled node swings above vdd on high bits, and an slvt pmos switch that was off leaked 36 nA a fin, so the muted node drifted by 1.8 mV in 24 ns and kept going. The pmos switches are rvt now, at about 1 nA a fin.

**Series switches too small for the real CTLE.** Sized against a 4 fF stand-in, 16-fin gates lost 3 % at 4 GHz and 16 % at 8 GHz at ss_hot once the real stage (7 to 11 fF a side at code 15) was connected. 32 fins lose 0.7 % and 6.3 %.

**Wander measurement picked up ISI.** With the real CTLE load, the bit-centre level held about 2 mV of short-memory interference on isolated ones. The wander figure now fits a first-order droop plus one level per 3-bit pattern.

**Start-up offset without precharge.** From empty capacitors, inp and inn sat 255 to 338 mV from vcm at the release of mute (`benches/startup.sp`, 2 to 10 ns after release), because the replica (1 MΩ with 2 pF) and the coupled node (about 0.3 µs through the bias and replica resistors) were still settling at 1 µs. Transmission gates from `ac` and `rep` to vcm, closed by precharge, bring it to 0.03 to 0.12 mV. The gates are not the limit: lane_bias's 10 µA mirror must charge its own 2 pF and the 3.6 pF of `ac` and `rep`, so `ac` and `rep` reach 5 mV of vcm 180 to 410 ns after precharge rises (ss_cold slowest). The 1 µs precharge has about 2.4 times margin there.

**Front-end benches at a finer step than their figures need.** frontend_wander ran at a 1 ps largest step and frontend_mute at 1.493 ps, 102 and 138 s of CPU at ss_hot for 48 ns of a few dozen devices. At 2.993 ps wander_mv reads within 0.7 to 1.8 % and mute_residual_mv within 2.9 to 4.9 % (at most 0.003 mV) at every corner, both far inside their limits, for 32 to 45 s and 77 to 84 s (the decks at four corners outside sign-off, against the sign-off run of 89b4eaa). The decks now run at 2.993 ps, off round values as before.

**Stage 1 left its range at the real swing.** The PRBS7 peak of abs(inp − inn) through the 13 dB channel at ss_cold with R and C at 1.15 is 128.2 mV with a 25 and 25 Ω tap, and stage 1's incremental gain moved by 16.9 % over it at ss_hot and 10.4 % at ss_cold (ctle_dc, schematic). The headroom at +150 mV at ss_cold is 0.244 V of load drop, 0.101 V on the input device and 0.320 V at its source, which fills 0.665 V with the gain at 0.84 of its value at vcm. A 30 and 20 Ω tap gives a 102.5 mV peak, and the gain then moves by 5.0, 9.7, 8.0 and 3.5 % at tt, ss_hot, ss_cold and ff_cold, and by 6.1 % at ff, 0.665 V, 105 °C. Stage 2, driven by stage 1 at its real output, still moves by 13.7 % at ss_hot, because its input device keeps only 0.09 to 0.12 V at +100 mV with its gate at stage 1's output level, and the model's stage 2 table drives it about stage 1's balanced level, which leaves out that common-mode shift. The model's margin at ss_hot fell from 143.5 to 114.5 mV with the tap (model bench, scratch). startup stopped at ff_cold with timestep too small at iref at the rise of precharge, where ac and vcm sat within 2 mV of each other. A 10 GΩ shunt on every node, as the lane decks have, was not enough in the sign-off run of db465d0, and the deck now integrates with gear (0.131 mV at ff_cold). A 1 GΩ shunt also ran but moved the figure to 0.076 mV through the 240 kΩ bias, so it was not used.

## CTLE

**Boost short at ss_hot.** The first sizing (1 kΩ loads, 200 µA a side, 64 input fins) gave 12.5 dB at ss_hot, because gm/ID falls from 18 to 14 when hot and the Cs pole sat near 4 GHz. 192 input fins, 1.5 times the current and 1.1 times gm·Rs, with Rs·Cs kept, give 16.3 dB.

**Stage 1 linear range short at ss_cold.** At 0.665 V the single-ended 300 mV span, the tail and the input device leave about 0.1 V for the load. A 0.16 V load drop and a vcm that tracks the threshold give −121/+131 mV against the ±150 mV budget. The remaining gap is structural for this topology and stands in the pending list.

## Slicer and DACs

**Hysteresis after a run of zeros.** The slicer never flipped at +10 mV after a long run of zeros, because a NAND latch straight on the StrongARM outputs loaded them differently in each state. Inverters on the outputs, then set/reset drivers with a keeper, fixed it.

**Memory of 2 mV between decisions.** With the DAC drains on ip and in, a 3-fin reset did not finish in the low phase, so decisions near the threshold alternated. 6-fin resets and equalisers across ip–in and sp–sn fixed it.

**Shared DAC clock switch.** Its source node floated at a level set by the last decision, which gave memory and a slow DAC. Each bit now has its own clock gate, below the sign switch. A second attempt at a lean DAC with one shared evaluation gate and one steering pair, to cut the lane's device count, failed in the same way: 7 mV of offset at code 0 and the wrong sign at code 16, from charge sharing through the large shared node and the one-sided load of the steering pair.

**Undersized DAC clock gates.** At 1 fin per 4 sink fins they limited the current while ck was rising, so the trim to threshold step ratio came out at 2.6 instead of 1.5 and the LSBs were not binary. The gates are now sized to the current (1 fin per 10 µA, the two LSBs 1 fin per 5 µA).

**Operating point failed at ss_cold.** Inner nodes of stacked NOR enables and idle bit nodes floated. Pass-gate enables with pull-downs and 1-fin clamps on idle bit nodes fixed it.

**Threshold DAC saturates.** Codes above about 48 (118 mV at tt) were no longer monotonic, and no threshold was found at code 127. The DAC current starts with ck, while the input pair waits for the tail to pull its common source down from max(inp, inn) − Vt, so a large DAC current won the race outright. The slicer now has two 14-fin tails, one a side, with 4 kΩ between the split sources, so one side can carry the full-scale DAC current. With 7-fin tails or 2 to 3 kΩ no threshold was found at code 127, and 12-fin tails gave a compressive transfer (0.75 to 1.35 mV steps). Every corner now reaches ±127 (±247 mV at tt, dac bench).

**Step moved with the corner.** With vbdac from a plain mirror of iref the step ran from 0.85 to 2.0 mV over the corners. vbdac now comes from a replica of the slicer input device in lane_bias, and the step is 1.95 to 2.00 mV at tt, ss_hot and ff_cold. ss_cold still reads 1.45 mV (−25 %), because the replica's tail switch does not slow down with the StrongARM when cold.

**DAC carries off by 2 to 4 LSB.** The switched nodes of each bit take a charge that does not scale with the bit's weight, so the carries 31 to 32 and 63 to 64 land 2.2 to 4.4 LSB high at tt, ss_hot and ff_cold, and 7 to 8 and 15 to 16 go backwards by up to 1.6 LSB at ss_cold. Three attempts are recorded: 1 kΩ degeneration with 7-fin tails (63 to 64 backwards at tt, no threshold at −127), 4 kΩ with 14-fin tails and 8 fF on ip and in (DNL 1.43 and 0.73 LSB at tt and ff_cold, but 14 mV of reset memory at ss_hot and not monotonic at ss_cold), and 4 fF with the sinks sized from single-bit thresholds at all four corners (the cells now). Sink sizing cannot cancel a charge that moves by about 1 LSB across corners. The rows stand in the pending list.

**Wider pass gates gave an offset.** 4-fin pass gates on bit 6 against 1-fin pull-downs gave 1.5 mV of offset that flipped with the sign bit. Pass gates and pull-downs are kept equal, and bits 5 and 6 have 2-fin enables because with 1 fin their steering gate sagged as the switch node fell (bit 6 about 10 % weak).

**Idle clamps not needed.** Removing the idle clamps moved no threshold (code 0 within 0.05 mV at tt) and cut 108 devices from the lane. They were the fix for an operating-point failure at ss_cold, which has not come back with `rshunt=1e10` in the decks.

**Memory from the integration capacitors.** Without capacitance on ip and in, bit 0 changed sign at ss_hot. 8 fF then gave a 14 mV offset at code 0 at ss_hot with 6-fin resets, and 4 fF gave 1.2 mV of memory. 4 fF with 10-fin resets brings the memory under 0.1 mV (`memory_mv` of the dac bench). The cost is the decision time at ss_cold, 46.3 ps against 36.7 ps before, from a ±10 mV alternating input.

**Mismatch bench read the first decision after a code change.** The slicer bench runs three slicers a seed in one transient and changes codes and inputs in the reset phase between cycles. Reading the decision right after a trim code change gave a trim full scale of 105.2 mV at tt against 103.4 mV from settled decisions, and one walk stopped a code early. The bench now drops one decision after each code change, as rx_offset_cal waits for settle words after a code load. With that, a seed cost about 35 clock cycles of three slicers at 0.9 s of CPU each, and the 20 seeds took 9.7 to 10.8 CPU minutes a corner against the 5 minutes planned for the slicer bench.

**Slicers idled behind the longest walk.** With the three slicers of a seed in lockstep, 17 % of slicer-cycles waited for the longest walk of the seed, and every seed paid an operating point. The 60 slicer samples now go to whichever of the three slicers is free, with its delvtrand set by alter in the reset pause (a delvtrand alter during a paused transient takes effect on resume, checked against a fresh operating point), and a new transient every 80 cycles. Levels already decided by the walk's settled read at zero input are not asked again, and the first read after a mismatch load or after the return to code 0 is taken early and checked against a settled read wherever it decides the result. This gives 454 cycles and 7 transients at tt against 589 and 21, with every sample's trim code unchanged and the worst figures equal to the printed digit at four corners (slicer bench, schematic). The CPU fell from 434 to 337 s at tt and from 451 to 350 s at ff_cold (runs side by side on a shared machine), still over 5 minutes. A 3 ps step cut a further third but moved the trim full scale from 103.36 to 100.55 mV, and KLU or a `.save` of the read vectors changed nothing, because device evaluation takes about 90 % of the time.

**Mismatch bench took a slow output for the threshold.** In the wire-load study the slicer bench read a trimmed offset of 51.7 mV at ss_hot and 19.3 mV at ss_cold with no calibration failure. The bench reads q 0.9 UI into the cycle and counts a level between 0.3 and 0.7 vdd as undecided, and the search takes an undecided read as the threshold itself. At ss_hot with every wire load doubled q needs about 83 ps to swing after a change of side (57 ps at wire = 1), so it sat at 0.375 V at the pause although the latch had decided 30 ps earlier, and every search stopped at the first change of side. The previous engine gave the same wrong figures, so the queue was not the cause. An undecided read now counts only when the next cycle at the same setting repeats it, which gives 4.97 mV at ss_hot and 4.71 mV at ss_cold with wire = 2 and leaves the sign-off figures at ss_hot and ff_cold unchanged (two samples moved by 0.15 mV). Within about 1 mV of its threshold the latch at ss_hot with wire = 2 alternates its decision at a fixed input, which fits the 1.06 mV that the dac bench reads as slicer_memory there; its cause was not traced.

**Slicer memory at large threshold codes.** At code 127 at tt, with the input held 0.27 mV under threshold, decisions alternate 1, 0, 1, 0: ip − in at the start of evaluation reads 2.04 mV after a 1 and 2.74 mV after a 0, because the reset does not clear the DAC's differential charge. The `slicer_memory` row measures at code 0, where it reads 0.0 mV, so it does not see this. A search that takes successive decisions in one transient therefore read thresholds up to 0.59 mV off at ±127, and the dac bench keeps one short transient a decision. No circuit fix was made.

**DAC searches asked what was already known.** A bisection decision costs a short transient, and the searches asked for levels whose answer followed from earlier decisions. The dac bench now keeps the highest level called low and the lowest called high, starts each positive code 0.2 mV either side of the mirror of its negative code (they differ by at most 0.15 mV), starts the memory test beside the code-0 threshold, and reuses code 0 of the thr sweep for the trim sweep. Every threshold is unchanged, and the transients fall from 295 to 228 at tt (246 to 175 s of CPU). The model's DAC search leaves the memory test out and takes 71 in place of 115 transients a temperature. At a 3 ps step the thresholds move by 3.2 mV and at 4 ps the run stops, so the step stays at 2 ps, where the thresholds sit about 0.15 mV from their 1 ps values.

**code_step read one decision wrong at ff_cold.** The +h1 slicer read 0 at the edge 29 ps after the last toggle request, with 105.8 mV in and code 64 in force, whose static bracket runs from 101.6 to 103.7 mV. The register was not at fault: the lines, ck_s and code_load matched the cycle before to 0.5 mV. The request source's corner 9 ps before the edge had shifted the 2 ps time grid by 1.4 ps through the slicer's evaluation, and on that grid code 64's threshold reads 107.5 to 108.0 mV. A source tied to nothing but a resistor, with the same corners, gave the same wrong decision at four other edges, and over four grid phases the threshold moved by about 4.4 % of itself at codes 16 and 64 (code_step decks at ff_cold, schematic). The stepped levels now clear each static bracket edge by 2 LSB plus 5 % of the threshold, and a level between codes 15 and 63 that cannot clear both fails the run. The same grid effect is one of the things to separate when the dac bench is clocked through clk_buf (dac_clock_edge).

**Operating point of the DAC decks.** The direct solution never converges with the output latch at its midpoint, so the decks go straight to gmin stepping (`noopiter`), 157 iterations in place of 258 at tt with every threshold unchanged. A 4 ps maximum time step failed with "timestep too small" at tt and moved thresholds by up to 0.59 mV at ss_cold, so the step stays at 2 ps.

**Code register bank timing.** The first code_reg, with its load gates on ck_s, 1-fin pass gates and 2 to 4 fin line drivers, let the lines leave 32 ps after ck_s fell and settle 10 ps after the next rise at ss_hot, so the first decision after a load went wrong (`code_step`, enable margin −10.3 ps, 4 disagreements). An early clock through two inverters from ck_in left 1.7 ps at ss_hot, because small inverters slow down more there than the four-stage buffer. The gates now take ck_in through 8 kΩ, the enable latch and the toggle flip-flops run on that early clock, and the lines leave 5 to 8 ps after ck_s falls and settle 34.7 ps before it rises at ss_hot. With 3 kΩ they left right at the falling edge. The enable latch first drove all 27 fins of gate inputs from its own loop inverter, and its keeper pulled it back before the pulse formed; a 1-fin loop with a 100 kΩ keeper and a separate 3-fin gate driver fixed it.

**code_reg with doubled wire loads.** In the wire-load study code_reg loaded only 1 of 9 steps at ss_hot. The flip-flops on ce's falling edge write q4b through a 1-fin inverter and pass gate into 0.69 fF of wire at wire = 2, so the slave closes with q4b at 0.48 V when ce rises, x rises 109 ps after ce falls (67 ps at wire = 1) and the 1-fin enable latch reaches only 0.364 V before ce falls again. Even at wire = 1 x rises 5 ps into ce's high phase at ss_hot, and the latch settles 22 ps before ce falls. ce itself was not slower. q1 into xsync also keeps only 1.9 to 4.3 ps of setup there, because ck2g comes 32 ps later. The proposed fix, two fins in the write path and output of the ce-domain flip-flops and a 2-fin latch pass gate, is not simulated yet (probe decks at ss_hot, wire = 1 and 2, about 71 s of CPU each). At ss_cold every step loaded, and the bench stopped only because its last window ends before the 653 ps CTLE edge there reaches 90 %.

**Floating masters in the register's flip-flops.** The falling-edge flip-flops hold their master through the low phase of ck_s at the operating point, and without a keeper gmin stepping failed (source stepping took 24 to 40 s). A clocked keeper in those masters fixed it.

**DAC thresholds depend on what drives the enables.** With DC sources on the enables every DAC bit came out about 4 % stronger than with the old pass-gate decode, whose enables sagged through the steering gates' Cgd, and DNL rose to 5.2 LSB at tt.

**DAC thresholds follow the clock edge.** At ss_hot a slicer's threshold at a given code moves by about 1.5 % for each ps of ck_s rise time (10 to 90 %), because a slower edge leaves the DAC current longer to act before the latch regenerates. The dac bench clocks its slicer with a 28.0 ps edge at ss_hot, the lane's clk_buf with its real load gives 32.4 ps, and code_step's lighter ck_s load 19.8 ps. So thr code 52 with trim +1 reads 101.1 mV on the dac bench, 107.0 to 107.4 mV behind clk_buf with the lane's load, and 108.8 mV in the lane itself (the remaining 1.4 mV from the input moving around the sampling instant), and code_step's 103.5 against 118.6 mV at code 63 is its light clock load, not code_reg's drivers (the enables stay within 14 mV of vdd around each ck_s edge there). The model takes its thresholds from the dac bench, so in the lane the error slicer sits 6 to 22 mV above the model's theta_e and fires on only 2 to 6 of 77 one-bits at tt, ss_hot and ff_cold. The dac bench now clocks its slicer through clk_buf beside the other two slicers with their DACs, and drives every enable through the logic's output cell. Its ck_s rises in 24.2, 34.6, 26.0 and 18.4 ps at tt, ss_hot, ss_cold and ff_cold, every step rose by about 7 % (2.137 to 2.293 mV at tt, where codes 48 and 127 moved by 4.7 and 19.9 mV, of which the output cells took back 0.4 and 1.7 mV), and the lane's error threshold came to within 3.2 mV of theta_e at tt. At ff_cold it still sits 18.2 mV over it (99.7 against 81.5 mV at thr_e 35), where part of the gap comes from the decision instant, 10 to 14 ps before the ck_s crossing where the lane reads its input (dac and lane benches, schematic, signoff sim before the sign-off run). The bench's decisions cost about 2.3 s of CPU each against 0.78 s, and the model's DAC search 195 s a temperature at tt against 47 s.

**Error stream offset read −4 at ss_hot.** The lane bench compared e with the slicer input against the model's theta_e, leaving out samples within 14 mV of it. With the real threshold 7.7 mV above theta_e no sample above the band was left, offsets −4, −1 and 0 all tied at no mismatch, and the search took the first. The offset is now found by separating e by the slicer input at each offset, with the threshold taken from e itself, and a tie or a weak minimum fails the measure. On the kept waveforms of the sign-off run it reads 0 at tt, ss_hot and ss_cold, and 0 at ss_hot with wire = 2 where the old measure read −3.

**A lane port renamed by ngspice.** With 106 ports on rx_lane, ngspice 45 renamed every port from the 100th on that shares its name with a `.param`, so `vdd` became `{vdd}` and the lane ran unpowered. vdd and vss now come before the code lines, and a unit test keeps vdd among the first 99 ports.

**Unit-cell DAC with a corner-tracking unit (not landed).** Every bit of thr_dac and trim_dac was built from identical units (a 2-fin sink, 1-fin evaluation gate and 1-fin steering gates for thr, a 3-fin sink for trim, 0.05 fF of wire a unit), with a local two-inverter enable buffer on each line, because BUFx2 with its 4 fF alone let bit 6's steering gate sag as its node fell (code 63 read 138.0 and code 64 124.6 mV at tt, against 144.7 and 147.1 mV with ideal enables). For a fixed step the unit must be 0.41, 0.74 and 1.7 times its tt value at ss_hot, ss_cold and ff_cold. A replica of the input pair's drain current gives 0.69, 0.73 and 1.45 and one of its transconductance 0.71, 0.90 and 1.37, so neither tracks; a pmos fully on less 25 µA of the reference gives 0.49, 0.62 and 1.80. With the dac bench clocked through clk_buf with the other two slicers on ck_s and every enable through the logic's output cell, DNL was 0.11, 0.25, 0.09 and 0.03 LSB and the DAC monotonic at tt, ss_hot, ss_cold and ff_cold, and the step 1.818, 1.546, 1.531 and 2.224 mV (dac bench, scratch copy, schematic, wire = 1). It missed at wire = 2, where the step rose by 36 to 47 % (2.473 mV at tt, 2.276 at ss_hot, 2.223 at ss_cold, about 2.76 at ff_cold), because the bit nodes share their charge with a wire that doubles and the ck_s edge slows from 22.5 to 28.3 ps at tt. The slicer then decided in 60.0 ps at ss_cold against 46.3 ps (ip and in carry 158 steering-drain fins a side against 46), the code_step staircase at codes 63 and 64 no longer turned once at ss_hot (102.4 mV read 1, 104.1 mV 0, 105.8 mV 1), the mismatch bench's trimmed offset read 12.61 mV at tt, and the dac bench cost 820 to 930 s of CPU a corner. The cells stay as they were until the bit nodes get their own precharge (below) and the step holds at wire = 2. This is the fourth attempt on dac_dnl, dac_monotonic and dac_step.

**Memory at large codes is carried by the DAC's switched nodes.** At code 127 at ss_hot the threshold after a high bit and after a low one differed by 2.1 mV on the present DAC, and by 56 mV on the unit-cell DAC, where ip and in reset only to 0.58 to 0.65 V of 0.665 V. An ideal source in place of the CTLE stage changed the shift by 0.2 mV, so kickback is not the cause, and the enables' drivers changed nothing. Each bit's switched node charges from ip or in through its steering gate all through the reset, from a level that the last bit left, and pinning it to 0.45 V during reset (an ideal switch in a scratch copy) took the shift to 0 mV. slvt resets on ip and in and a 12-fin slvt equaliser took the code-127 shift at ss_hot from 56 to 6.8 mV on the unit-cell DAC and to 0.33 mV on the present one, at 0.9 ps more decision time at ss_cold (scratch runs of a memory bench with three slicers behind clk_buf, schematic). The fix that remains is a clocked precharge of each bit's switched node to a fixed level, in thr_dac. Through a real CTLE stage most of the 3 mV that the error slicer's threshold seemed to move in a long-run pattern is the input itself: at code 52 with CTLE code 7, the input at the ck_s crossing read 102.6 mV flat after 16 ones and 109.4 mV, still falling, after 16 zeros, against 0.4 mV of slicer memory.

**The memory bench's input timing hid the memory.** With each level arriving 26 to 48 ps after the last run bit's ck_s edge, inside its evaluation, the memory bench read 0.34 and 0.31 mV at −127 and 127 at ss_hot, because the input late in an evaluation sets what the reset starts from. Every level now changes 2 ps after a fall of ck_s, which a short clock run finds, as the lane's data changes between two sampling instants. The bench then reads 0.19, 0.82, 0.69 and 0.06 mV at tt, ss_hot, ss_cold and ff_cold, worst at ±127 and under 0.1 mV at the trained codes. At ss_hot with doubled wire loads the input had not settled at the probe's edge (0.76 mV under its level after zeros at code 127), which read as less memory, so each threshold is now taken on the input at the probe's edge, and that case reads 2.76 mV (memory bench, schematic, signoff sim on the working tree). The slvt resets and 12-fin equaliser now in sa_slicer also load ck_s, which rises in 34.1 ps at ss_hot against 32.1 ps (a clock deck with the lane's three slicers).

**A precharge of the DAC's bit nodes (tried, not landed).** Each of thr_dac's switched nodes was pulled up in reset through an nmos from vdd (1, 1, 1, 2, 4, 8 and 16 fins, as the steering gates), driven by a 2-fin inverter of ck in the DAC, so the node starts every evaluation near vdd less a threshold, where the last decision used to leave it at random. The threshold shift after 16 ones against 16 zeros at ±127 fell to 0.13 mV at ss_hot and 0.36 mV at ss_cold (0.82 and 0.69 mV without), and the DAC became monotonic at every corner, ss_cold included. DNL stayed at 5.02, 4.58, 2.74 and 5.45 LSB at tt, ss_hot, ss_cold and ff_cold, at the 63 to 64 carry, where bits 5 and 6 still carry the extra fins that once patched the charge they shared, and the step read 2.406, 2.330, 1.786 and 2.559 mV, a spread of 1.43 that fits the 1.5 of the window only with the unit current about 0.9 of today's (memory and dac benches on a scratch copy of commit 9297f9f, schematic, wire = 1). A pmos precharge to vdd in place of the nmos put the low bits the wrong way (code 1 at −0.95 mV at ss_hot), because a node above ip pushes charge into it. With binary sinks (32 and 64 fins for bits 5 and 6) beside the precharge, DNL fell to 2.15, 1.88, 0.80 and 2.33 LSB at tt, ss_hot, ss_cold and ff_cold, the DAC stayed monotonic everywhere, and the step read 2.237, 2.175, 1.667 and 2.375 mV. Every carry still comes out high, by 1.7 mV from code 3 to 4 up to 7.0 mV from 63 to 64 at tt, so each bit is a little stronger than the bits below it together, which points at the bits' gates and precharge devices that do not scale with the unit below bit 2. The trial did not go into the cells: that weighting, the unit current, trim_dac, the extra load on ck_s and the decision time at ss_cold are still to be run, and a sign-off run takes 72 minutes.

**Mismatch bench in the lane's clock costs ten times the CPU.** Three slicers behind clk_buf, both CTLE stages, lane_bias drawn with the slicers and DACs, and 72 enables through the logic's output cell took 1917 s of CPU at tt on the present cells and 3045 s on the unit-cell DAC, against 337 s, because the deck grew from about 273 to 900 devices and each seed needs its own operating point for lane_bias's decoupling to settle. The draws showed lane_bias's 2-fin reference mirror and 4-fin diodes setting the spread: CTLE tail currents from 86.5 to 535.7 µA around 312.4 µA and DAC steps from 0.99 to 2.93 mV over 20 seeds at tt (scratch runs, schematic), and one seed's +127 threshold out of the 450 mV search because its vbdac rose from 282 to 306 mV. The widened bench is not landed; lane_bias needs larger matched devices first.

**A reference pair in place of the current DAC (studied, not built).** Every failure of the DAC above comes from charge that it moves on the integration nodes, whose amount follows the clock edge, the wire and the last decision. We tried a four-input StrongARM instead, with a second 24-fin pair beside the input pair on the same split sources, whose gates take a reference voltage pair rp and rn from a static DAC. With rp and rn at the CTLE's common mode and behind the same 530 Ω and 2 fF as the input, the slicer turned at 0.990 to 0.997 times rp − rn from 20 to 250 mV at tt and ff_cold, with no dependence on corner. Behind a stiff source the ratio was 1.15 to 1.28 over the four corners and the span, because the input's 530 Ω lets the kickback through and the reference does not. The ratio also moves by about 1 % per mV of common mode between the reference and the input: 1.35 to 1.67 with the reference 30 mV high and 0.88 to 0.98 with it 30 mV low. A current-steering ladder into two resistors from vdd sits half its full scale under vdd, which is 174 mV for the threshold and trim DACs together against the CTLE's 159 mV at tt, and the CTLE's drop moves with R over the corners while a step fixed in mV must not. The scheme therefore needs a common-mode loop that holds the reference on the CTLE's output within a few mV, and a reference impedance like the CTLE's, and it was not built in this round (dac bench decks with both DACs replaced by ideal references, scratch copy of commit 58c09d4, schematic, wire = 1, 40 to 69 transients a corner).

**A current DAC with a clocked dump (tried, not built).** A DAC that moves no charge on ip and in keeps its current flowing all the time: each bit's sink feeds its node from vdd through a dump device while the slicer resets, and its steering gate takes over in evaluation at the same node level, so only current reaches ip or in. The dump gate took the inverted clock one stage before ck_s, and the dump and steering devices had the present steering fins (1, 1, 1, 2, 4, 8, 16) on binary sinks. On the present lane_bias replica the step from code −1 to 8 was 2.24, 2.18, 1.68 and 2.35 mV at tt, ss_hot, ss_cold and ff_cold, so it tracks far better than the charged DAC except at ss_cold, and the code-0 memory read 0 mV. But the transfer bends upward: at tt code 32 sat at 77.9 mV, code 63 at 177.1 and code 64 at 181.5 mV (4.4 mV a step there against 2.2 at code 8), and no threshold was found within 450 mV at code −127, because 229 µA of full-scale current is more than the input pair's clocked tails can answer. A pure current DAC therefore needs a slicer whose pair stays linear over ±254 mV, with stronger degeneration or larger tails, which costs decision time (dac bench with thr_dac replaced, scratch copy of commit 58c09d4, schematic, wire = 1, 60 to 75 s a corner).

## Crossed corners

**Stage 1 range short at every crossing.** ctle_dc reads 210 to 293 mV at the five crossings of `benches/crossings.toml`, worst at ff, 0.665 V, 105 °C with R and C at 1.15 (−113/+97 mV). With the whole input on inp, the driven side's source follows it at about 0.8 V/V, so its tail falls to 0.08 or 0.09 V and loses 12 to 20 % of its current, and on the high side the input device is left with about 0.1 V at ss_hot. Ideal 300 µA tails pass all nine conditions (324 mV at worst). Stacked tails (190 mV), 240-fin tails from a local mirror (181 mV), pmos current into the outputs (250 to 268 mV, gain down 8 to 12 %) and 400 µA tails with pmos current (168 mV) all failed, so the range stays in the pending list. A 15 kΩ Rvsa in lane_bias lifts vcm by 17 mV and passes ss_cold, but leaves ss_hot at 293 mV and puts ss_cold's low side on a cliff, so it is not taken.

**CTLE boost under its design target at ss_hot with low R and C.** At ss, 0.665 V, 105 °C with R and C at 0.85 the boost at code 15 is 12.8 dB, over the 11 dB row but under the 13 dB that code 15 was sized for (DR-8), because low R and C raise the zero while slow hot silicon has the least gm. Every other block row holds at every crossing.

## Clocked digital blocks

**Coarser steps in the block benches.** deser and dfe_sel ran at a 0.493 ps largest step and frontend_mute at 1 ps. At 1.493 ps every judged figure holds (divider and order errors 0, select errors 0, mute_residual within 0.4 %), and deser's eight runs fall from about 155 to 56 to 70 s of CPU each. frontend_mute at exactly 1.5 ps stopped at 16.36 ns with timestep too small at the precharge source, which its post script caught, so the step is kept off round values. dfe_loop at 2 ps moved the race margin by 3.6 %, so it keeps its step. The front-end benches later went to 2.993 ps (Front end).

**Wire-load page misread its runs.** signoff sim cuts a bench's line after 30 figures, so the lane's line looked like a failure, and signoff leaves a row out of values.csv at every corner when one run gives no value, which hid good lane figures. The study generator now completes a cut line from the run's command.log, which must agree exactly, takes a left-out row's figures from the logs (marked log), and judges each row at its own corners only.

**Slow first mux.** An AOI22 mux with a 2-stack pmos pull-up, the late input at the top, gave about 40 ps of mux plus setup at ss_cold. Tri-state mux branches with the select devices at the rails and 4-fin pmos gained 5 ps.

**DFE loop too long.** Two clock inverters and an extra inverter before the qm select gave 50 ps at ss_cold and 56 ps at ss_hot. ck now drives the pass gates directly and the qm select comes from the slave's storage node, giving 38 and 43 ps.

**Keeperless flip-flops.** With no keepers the operating point failed at every corner from floating slave nodes. The slaves have keepers again; the masters stay keeperless, so the bench clock must start low.

**Operating point NaN when cold.** Nodes between two off devices carry almost no leakage at −40 °C, so the whole deck failed although every block converged alone. The decks set `rshunt=1e10`.

**Timestep too small at a breakpoint.** Fixed 0.5 ps steps ended a rounding error short of a source corner. The decks set `minbreak=1e-15`.

**ck_l ahead of ck_s.** ck_l came out 0.45 ps before ck_s at tt. The ck_l branch was cut to 5 and 20 fins, giving +1.6 to +4.9 ps.

**Deserialiser load a cycle late with doubled wire loads.** At ss_hot with wire = 2 every deserialiser output stuck between 0.60 and 0.67 V (16 order errors over 20 nibbles). ck_l swung only from 0.05 to 0.57 V into about 35 fF, and the 1-fin enable path brought the load enable 120 ps after ck_l, a whole UI late. The ck_l branch of clk_buf went to 6 and 26 fins, the divider's local clock to 4 fins, its q and qab/qbb to 3 fins, and the enable gates to 2 and 3 fins, which brings the enable 83 ps after ck_l. With 8 and 32 fins ck_l ran 0.44 ps ahead of ck_s at ff_cold, so the branch stops at 6 and 26.

**Feedback wire of the DFE loop.** With the feedback loads at twice the wire-load study's value on top of wire = 2, the loop fails at ss_hot (`dfe_loop`, first failing multiplier 2), and at 3 times at ss_cold. The select path keeps 37 ps or more wherever the loop works. It breaks where the slicer's q rises too slowly into 8 fF and more, so the master's input is still at 0.35 V at the ck_l edge. The slicer's output stage is not resized yet.

**Decks that fixed wire = 1.** The lane, dac and slicer decks wrote `.param wire=1` after signoff's header, and ngspice keeps the last `.param`, so a run at wire = 2 simulated wire = 1. They now take the value that signoff sets.

**code_step one deck after another.** The static staircase and the stepping run were one deck each, 321 and 389 s of the 748 s that code_step took at ss_hot in sign-off, and the bench started only once the limits file's benches had left cores free. Each is now two decks side by side, the codes 15 and 16 in one and 63 and 64 in the other, each from its own first load. At ss_hot every figure holds to its printed digits and the run takes 351 s of wall time.

**code_step's first load came before its first request.** The operating point could leave the two ce-domain flip-flops of the toggle chain apart, so their xor loaded the bus 0.28 ns into the run, before the first request at 0.67 ns, and the first-load check read a start-up pulse, not a toggle. The bench's toggle flip-flop, which has no keeper, could also start high (it did at ff_cold in the code_reg bench). The decks now start the chain and the enable latch as a long low code_load leaves them. At ss_hot the lines then first move 0.88 ns after code_load rises, and every figure holds (sync setup 44.2 against 44.3 ps).

**code_reg fault rerun on the longest block bench.** The pulse-phase fault was caught only by code_step's line check, a 723 s run. The code_reg bench puts the register on the lane's whole ck_s load (three slicers with their DACs, both CTLE stages) and loads seven codes that move all 43 lines both ways, for 165 to 205 s of CPU a corner. It reads 38.4 ps of enable margin at ss_hot, 3.7 ps more than code_step, because the lane's heavier ck_s load brings ck_s 3.8 ps later, and the same load leaves only 0.9 ps between the fall of ck_s and the first line move. With the fault the lines leave 80 to 96 ps after ck_s falls at every corner against 0.9 to 3.3 ps, while the line check catches it only at ss_hot (8 CTLE lines that never fell). code_step's margin measure takes the first ck_s rise after the lines move, so a load in the high phase reads as a larger margin (63 to 95 ps). The fault is aimed at the start margin.

**code_reg at doubled wire loads.** With every wire load doubled at ss_hot the code_reg bench stopped with a line that moved before the bus settled (79 lines wrong): the ce-domain flip-flops' slaves were written through 1-fin paths and the enable latch through a 1-fin gate. 2-fin write paths and latch gate alone then gave a bus margin of −88 ps, because the operating point left q1 high so an extra toggle loaded the bus after its first change, and the pulse came 1.13 ns after the request. The bench now starts the toggle chain quiet and loads every 12 UI (10 UI would put every other request half a ck2g period off). code_step then read 2 of 142 decisions wrong at ss_hot, wire = 2, because 3-fin line drivers took 33.5 ps into the doubled wire and the bits settled 22 ps before ck_s. 6 to 9-fin drivers and a 5-fin sb inverter raised the settle margin from 18.0 to 33.7 ps (code_step and code_reg, scratch copies, schematic). xsync's setup at ss_hot, wire = 2, rose from 1.9 to 4.3 ps to 21.8 to 25.2 ps because the faster divider launches q1 about 12 ps earlier, so its capture was not moved.

**Divider start at doubled wire loads.** deser read 21 divider errors at ss_hot with wire = 2, because ck2g came 62 to 63 ps after ck_l, right at the check half a UI after each ck_l edge. The 1-fin write into the slave and the 4-fin output stage were slow. 2-fin master inverter and pass gate, 4-fin qab and qbb and 8-fin outputs bring ck2g to 49.5 to 50.4 ps after ck_l, with 0 errors at the four corners at both wire values (deser, schematic).

## Lane

**Bit comparison chose a short overlap.** The first comparison tried only non-negative latencies, so with the received window starting after the pipeline fill it preferred an offset with a few error-free bits. It now tries every offset of the received stream into the sent one and requires 127 bits of overlap.

**Behavioural divider stuck at mid-rail.** A held node of the behavioural flip-flops sat between roff and gmin at the operating point, which put ck2g at vdd/2. A 1 GΩ leak on the held node sets it low.

**CTLE code from the widest raw eye was over-equalised.** The widest conditional eye in the small-signal model came at code 15, with h1 = −67 mV and h2 = −28 mV, because the eye grows with high-frequency gain. The code is now the one where h2 crosses zero, which is where the logic's CTLE loop on e[k]·d[k−2] settles.

**Lane run far over its CPU budget.** The first tt lane took 24 minutes, against 6. Of its 960 BSIM-CMG devices, 530 were in the six DACs, whose static code decoding used about ten gates a bit. The operating point alone took 30 s.

**The lane ran the whole model bench first.** Each lane run simulated the blocks at −40 °C, 105 °C and its own temperature and ran the 40000-word drift before its own training, although it needs only the codes at its own temperature. It now simulates the blocks at its own temperature and trains there, which gives the model bench's codes exactly at tt, ss_cold and ff_cold (a one-temperature parameter set holds the same slice, and the first step of the drift run is the same training with the same word limit). At 105 °C a plain training gave thr_e 54 and trims 1, 1, 0 against the model bench's 52 and −1, 0, 1, because the model bench's fresh training there continues the noise and pattern of the cold training and the drift, so the ss_hot lane keeps both temperatures and the drift. The lane's model part fell from 302 to 465 s of CPU to 113 to 141 s at 25 °C and −40 °C corners and about 216 s at ss_hot (runs outside sign-off).

**Transient step and solver.** The lane transient spends 87 % of its 725 s in device evaluation, at 3.65 Newton iterations for each of its 14325 time points, nearly all at the 2 ps maximum step. A 4 ps step cut the CPU by 41 % at tt and moved the eyes by 0.3 mV, but stopped at ff_cold with timestep too small at iref at 190 ps, and 5 and 6 ps stopped at tt. Neither a 20 fF capacitor on iref nor Gear integration helped (ff_cold stopped at 190 and 72 ps). The KLU solver matched the default to 0.5 µV at tt but gave NaN at iref in the ss_hot operating point. The step stays at 2 ps. A `.save` of the probed vectors keeps every figure and cuts the run's memory from 343 to 32 MB.

**Eye read inside the kickback.** With the sampling instant taken 4 ps after the ck_s edge, where the slicer bench places its decision, the tt conditional eyes read 169 and 179 mV against 200 and 210 mV at the edge itself (lane bench, tt), and the model disagreed by 44 %. By then the three StrongARMs' kickback is already on the CTLE output they share. We set the clock phase and read the eye at the ck_s 50 % crossing.

**Model centre later than the transistor eye.** In the tt eye plot of the first lane the transistor eye's zero crossings sat about 20 ps earlier than the small-signal model's centre, where the clock was placed. Two bench slips made 9.4 ps of it: the clock source was delayed by a path measured from the source's 50 % point as if from the start of its ramp, and the driver idled at the mean of the 176 bits it sends rather than the period's, a 49 mV step that left about 12.7 mV on inp − inn for the whole run. The rest was the model (next section).

**Code-step lane in a bench of its own.** The lane with code steps paid a second model stage and started about 700 s into the spec check, once the limits file's benches had left cores free, then ran its two transients one after the other (1171 and 1186 s at tt and ss_hot in sign-off). The lane bench now runs them at tt and ss_hot beside its own transient, each a single-threaded ngspice, on a PRBS7 period started where the isolated 1 after the longest run of 0s comes at bit 32 and the isolated 0 after the longest run of 1s at bit 80, so the stepped run sends 112 bits and compares 92. At tt every lane figure held, the stepped run gave no error, the CTLE step moved the slicer input by at most 4.99 mV from the static run (6.79 mV on the old placement), and the three step decks took 704 s against 1024 s (lane bench outside sign-off).

**More lane bits than the rows need.** The lane sent 176 bits and compared 156. Every lane figure read again from the sign-off run's waveforms of 89b4eaa, and from the study's wire = 2 runs, cut at 152 bits, is unchanged (errors, eyes, agreement, error stream offset and its ones, centre), and energy moves by under 0.3 %, with 132 bits compared. The lane now sends 152 bits.

**A 3 ps step decides differently.** At a 3 ps largest step the lane took 463 s of CPU at tt against 755 s, with the eyes within 0.2 mV and energy within 0.2 % at tt and ss_cold. But at tt the error slicer's decisions no longer followed its input, firing on 3 to 5 samples at every offset, so error_alignment had no figure. The time grid moves a slicer's threshold by several mV (3.2 mV in the dac bench at 3 ps), and at tt the error slicer sits at the top of the one levels. Device bypass (`bypass=1`) and a looser truncation error (`trtol=10`) left 4 ns of the ff_cold deck at 141, 144 and 138 s, because the BSIM-CMG evaluations dominate. The lane stays at 2 ps.

**Half of each latch guess ignored.** The lane decks set `.nodeset` on each register latch's output, which is a subcircuit port, so ngspice ignored it with a warning for every line. The guess is now the inverted storage node alone, which is what ngspice used.

**Operating point at ss_cold with the logic's output cells.** With the error and trim enables driven through 44 instances of the logic's output cell, the lane's transient operating point at ss_cold failed in dynamic and true gmin and source stepping (singular matrix at a code register line driver), while the same deck with the enables tied to levels converged. Node guesses for each output cell's inner node and output at the levels of the codes (`output_cell_state` in `model/lanedeck.py`) let it converge after dynamic gmin stepping (scratch copy of the lane deck at ss_cold, schematic).

**The error stream lost its offset at ss_hot in a second run of the same lane.** In `.ci/run` on a fresh clone of df6e23c, whose cells, benches and model are those of d988104, the lane at ss_hot ran on thr_e 41 (theta_e 84.4 mV, against 79.5 mV in the sign-off run of d988104), and its error slicer fired on 14 of 126 bits. Six of its decisions wavered within 4 mV of the threshold (between 83.4 and 89.6 mV), so the best offset missed 6 against 11 four bits later, short of the bench's rule for a clear winner, and `error_alignment` and `error_threshold_agreement` had no figure (schematic, lane). The two runs' block runs differ slightly on the same cells (fe_ctle at tt, schematic against model, read 3.994 % there and 4.003 % here, the latter again in `signoff sim`), and rx_ctrl's sign-sign training turns that into codes one or two steps apart: `tracking` (model) read 100.0 % at ss_hot there and 110.2 % here. Whether the machine or the build makes the difference was not traced. The bench now also scores each offset by the distance of the contradicted decisions from the threshold, which a slicer wavering at its threshold hardly pays and a stream from another slot pays in full. Where the count names no clear winner, the distance places the stream, with the same bars and only on the offset that the count ranks first. On that run's waveforms (`tests/cases/error_stream_ss_hot.txt`) it places ss_hot at 0, with a distance share of 0.16 against 0.87 or more at every other offset (0.867 one bit later), and the threshold 85.9 mV, 1.5 mV from theta_e; tt, ss_cold and ff_cold are placed by the count as before. `.ci/run` on a fresh clone of ebe5578, which made this change, placed ss_hot at 0 by the distance with a gap of 1.52 mV to theta_e (schematic against model, lane, 126 bits of e compared).

## Model

**Wiener stages miss the clipping of stage 2.** With each CTLE stage as its AC transfer followed by its DC transfer, the model's eyes were 18.9, 18.0, 36.5 and 9.0 % off the transistor lane (tt, ss_hot, ss_cold, ff_cold) and its centre up to 15.7 ps off. Stage 1 is driven on one input, so it passes about ±80 mV of common mode to stage 2 at ss_cold. Stage 2's tails then leave saturation while Cs holds its sources, and its output clips at about ±200 mV where its DC curve reaches ±320 mV. A two-input Wiener stage 2 was worse (97 mV rms), because the inverse of its DC map is ill-conditioned in common mode. Each stage is now a four-node circuit model around the kit's own devices, tabulated from DC sweeps, with four capacitances fitted to the AC run. Fed the transistors' own stage-2 input at ss_cold, it misses the output by 6 mV rms, the Wiener stage by 53 mV rms.

**Centres 5.9 ps apart at tt with two fitted capacitances.** The input device's gate-source and gate-drain capacitances couple the input's slope into the sources and drains. With them fitted too, the centres agree within 2.0 ps at every corner (fe_ctle bench).

**Correction filter made agreement worse.** A linear filter that makes each stage exact in small signal raised the ss_cold disagreement from 6.1 to 8.1 %, so it is computed and reported but not applied.

**Whole-chain DC sweeps were slow.** Each DC point solved the whole chain, 33 s of CPU at ss_cold. The sweeps now run in their own small deck, about 6 s.

**DAC search took most of the model's time.** A full dac bench run costs 258 to 315 s of CPU, three times in each model run. The model now asks it for seven codes (±127, ±64, ±63 and 0), which carry the step, the largest carry and full scale, and interpolates the rest.

**The same block runs in three benches.** Each bench simulated its own blocks, so at tt the 25 °C blocks ran in the lane, model, code-step lane and fe_ctle benches, about 1200 s of CPU a sign-off run. Block runs are now kept for the rest of the sign-off run under a key made from the decks' contents (each included file by its digest, comment lines left out, because signoff names the bench on the first line of its netlist), the temperature, the DAC stand-in, the wire value and the model's sources. The first bench computes while holding the key's lock and the others read. fe_ctle takes the lane's full block set under signoff, which it reads, and keeps the DAC stand-in alone. Every figure of the model bench, lane --stage-only and fe_ctle at tt is unchanged whichever bench computed.

**Model bench Python.** params.assemble took 58 s at tt: a numpy call a node for each time step and code, the stage fits redone for the 19 dB set, and an operating point solved in every fit iteration. One batched time loop for all temperatures and a fit kept per block run give 25 to 28 s, with the parameter arrays bit for bit the same. The three temperatures' block runs now go side by side.

**Tracking above 100 % at tt and ff_cold.** The model's slicers carry no offset, so each calibration stops one trim code either side of zero, whichever side the noise sends its first decision, 3.2 to 4.3 mV a code at 105 °C. At tt the drift and the fresh training end on the same CTLE, h1 and dlev, and the 15 mV between them is the trims alone (model bench, sign-off run of 9b37f39). `doc/tracking.md` says so beside the figures.

**CTLE code dithers through the drift at ss.** The residual h2 crosses zero at code 4.5 at −40 °C and 5.75 at 105 °C, so the code never rests and each step down costs 18 to 35 mV. The ss drift ended 774 words after a step from 6 to 5, which is the whole gap to the fresh training's 6 (91.0 %); on 6 the margin would be 104 % (model).

## Logic

**Word-clock logic never left reset.** With rst_n already low at time 0, the word-clock flip-flops stayed unknown, because wck stands still in reset and no reset edge reached them. The word-clock release chain is now cleared from the synchronised 2 GHz reset.

**h1 and dlev limit cycle.** On a noise-free stand-in lane (h0 90 mV, h1 30 mV) with the default shifts, h1 swung between 12 and 18 and dlev between 41 and 47, because the loop kept voting on words decided before each step reached the slicers. Clearing the integrators at every block switch did not remove the cycle, and in tracking it stopped h1 and dlev from ever stepping (74.3 % in the logic bench's drift case, equal to h1 frozen). Error bits are now blanked after every code load, not only after a block switch, and training converges in 1335 words (tests/rtl, tb_ctrl_sequence).

**CTLE code dithering when the h2 null falls between codes.** With the null at code 8.4 the code changed 64 times in 60000 words and training ran into its adaptation time-out. A three-in-four vote after the first turn fixed that case but not a null at 8.5 with little noise (262 changes). The CTLE train shift now also grows by one at each turn, up to four (tests/rtl, tb_ctle_null).

**Register writes lost after reset.** The first DR-9 run showed blanking off equal to blanking on, because register writes in the first two words after rst_n were lost inside rx_ctrl's reset synchroniser. The logic bench now waits 4 words before its first write.

**Latency counted twice.** Reading rx_ctrl's outputs at the rising edge of wck added 2 to 3 uncounted words. The bench reads them at the falling edge, its own latency is exactly 2 words, and the bit model adds L − 2.

**The CTLE vote in tracking left the drift short.** With the three-in-four CTLE rule kept in tracking, a 40000-word drift from −40 to 105 °C at tt left the code at 6 against a hot optimum of 8.1, and tracking read 79.4 %. The rule now applies in training alone, and the same drift reads 100 % (logic bench on a copy). The two RTL unit cases that allow the CTLE code one change in 4000 tracking words now see two, and stand as listed misses in `tests/rtl`.

**Icarus spent most of its time in per-bit loops.** rx_adapt's vote counts were per-bit loops in always_comb, which Icarus evaluates bit by bit, about 340 µs a word. Whole-word expressions and `$countones` cut the logic bench from 72 to 57 s of CPU.

**Every reader of the word had half a word.** data_word and err_word load on the ck2g edge where wck falls, so the vote counts, rx_offset_cal's wait count and the PRBS error count each had 1 ns, not the 2 ns word, and rx_adapt's update from the word to h1 was about three times that. A word register on wck in rx_ctrl now feeds every reader, rx_adapt registers each word's votes and drops the word in the register when a code steps (it was decided against the old code), the step is a mask test on the sum, the rail checks are worked out for steps of −1, 0 and +1 from the registered codes and then selected, and rx_offset_cal's ones count and reg_rdata are registered. The loop closes two words later than before.

**Trim walk and code-change paths next in line.** With those registers, ORFS synthesis and placement of rx_ctrl timed at the slow Liberty corner (ideal clocks, no wire parasitics, outside the project) still left rx_offset_cal's trim update at −22 ps: the 22-bit balance, its sign and then a 6-bit adder on the trim. The PRBS error count (+27 ps) and the path from h1 through rx_code_out's comparison of the decoded lines into calibration's wait (+48 ps) came next. The trims now step to a neighbour worked out ahead of the decision, rx_code_out tells a change from the codes it holds beside the lines rather than from the decoded lines, and the PRBS counts take each word's mismatches through a register. Every path on wck then had at least 224 ps in the same run.

**Reads after a write of start showed the old state.** With reg_rdata registered, the reset test's case in calibration found the state from before its start and waited on a stale 2, and the logic harness could read the old STATUS in the word after a start. The reset test now returns from a write one word later, and the harness drops the first read after every write. The register map's page says when a read shows a write.

**The DR-2 case stopped reaching the rail.** The parameter files regenerated from the present cells give the threshold DAC 263 mV of full scale at tt and 25 °C (model), past the 253 mV level of 10 that the case's 230 mV level of 11 gives, so no update tried to pass the rail and rail_dlev was never set (logic bench, `dr2_rail`, listed miss). The case now scales the slicer input so that the full scale lies halfway between the levels of 11 and 10, which puts thr_e at the rail in 52 to 53 % of the tracking words in block B, with rail_dlev set.

**The error stream lost its offset at tt and ss_hot.** On the codes that the logic with its word and vote registers trained (tt 7, −3, 3, 57; ss_hot 6, 3, −3, 57), the lane's error slicer fired too rarely for the error stream to be placed: at tt the best offset missed 4 of 126 against 7 of 122 at the next, short of the bench's rule for a clear winner, and at ss_hot e fired on one bit and every offset tied (sign-off run of 53f0072, schematic). It had read 0 on the earlier codes with e on 2 and 4 bits. The cause is the gap between the lane's error threshold and the model's theta_e (dac_clock_edge), so the error slicer fires only on the highest one-levels. It is not mended yet; error_alignment stands in `signoff/pending`.

## Flow

**The tree builder skipped the word clock.** CTS skips a net that a buffer already drives (CTS-0105), which left wck's 624 sinks on one BUFx4. The root is now an AND2x6 with both inputs on the divider's slot[1], built in the database after synthesis under the exact name that the SDC's generated clock names (insert_buffer renames the instance it is given, so the clock matched nothing at first).

**Only 30 of 624 clock pins moved to the new root.** OpenSTA escapes the brackets in its pin names and the database does not, so name matching missed most pins. Pins are matched through `sta::sta_to_db_pin`.

**Hold misses from ck2g into wck.** With wck's tree latency the same-edge hold check missed by up to 343 ps at 218 endpoints and repair could not mend it. data_word loads where slot goes from 3 to 0, two ck2g periods before wck rises, so the SDC gives those paths a multicycle of 2 for setup from the start clock and holds them accordingly.

**Setup misses by 3.3 ns at the slow corner.** rx_adapt updated h1 in one word from the word's vote count, a path of about 5.3 ns at the slow corner against the 2 ns word. Floorplan repair without wires reached −3.829 ns, post-CTS repair −3.185 ns before it was stopped for time, and the routed flow with repair capped at 30 iterations −3.311 ns (−1.095 ns at the fast corner). No sizing recovers that, so the fix went into the RTL (see Logic): the routed flow on commit 39c8194 meets setup by +0.010 ns at the slow corner and +0.161 ns at the fast one, and hold by +0.021 and +0.011 ns (`bash flow/run.sh`, layout).

**PRBS count short by 2.4 ps after the first registers.** A routed run with the word and vote registers but before the PRBS counts were registered missed at the slow corner by −2.44 ps from `prbs.state[1]` to `prbs.errors[19]`, 46 stages through the mismatch count into the 32-bit saturating add, and post-CTS repair stayed at −21.7 ps for 122 s. The counts now add each word's mismatches from a register.

**rst_n recovery against ck2g.** With rst_n timed as an input of wck with a 150 ps budget, the slow corner missed by −176 ps at `deser.err_word[14]/RESETN`. wck stands still while rst_n is low and every flop on rst_n is a synchroniser or held by its enable, so rst_n is now a false path.

**Undoing the clock root's pin matching stops the flow.** With the matching undone on a copy, 32 of 754 clock pins moved to `wck_root` and ORFS stopped at placement repair (RSZ-3006), because no buffer may go before the root's dont_touch input on the divider's 722-load net. The endpoint counts of `flow/timing.tcl` on that copy's placed database were 722 unclocked clock pins and 827 unconstrained endpoints at each corner, while the wck setup group read +515 ps.

**Detailed routing takes most of the flow.** ORFS took 882 s on 4 threads for 6201 cells at 35 % utilisation, 476 s of it in detailed routing, whose first pass left 1256 violations. At 55 % utilisation and a placement density of 0.60, with the repair caps gone, the flow on the final RTL took 1080 to 1364 s (1049 to 1324 s of ORFS, `signoff sim flow` and `bash flow/run.sh` on commits 23385ff to 39c8194 with other runs sharing the cores). One of those runs, step by step in seconds of wall time: synthesis 37, floorplan 38, placement 51, CTS with its repair 53, global routing 78 (62 of it pin access), detailed routing 764 (pin access 66 again and five passes of 216, 245, 150, 56 and 7 s, from 1717 violations to 165, 125, 2 and 0), fill, merge and report 47. A full pass costs about 30 ms a cell on 4 threads at either density, and the denser floorplan needed one more clean-up pass, so it did not shorten the run. About 814 of the 6576 instances are tie cells on the unused set or reset pin of ASAP7's one flop with an asynchronous reset (DFFASRHQNx1). The aim of 8 minutes is not met, and `ci_time` stays pending.

**The flow ran past its bench's time-out in the sign-off run.** In `.ci/run` on a fresh clone of commit bdd2906 the flow had not finished after the flow bench's 30 minutes, because in the spec phase it shares the 8 cores with every other bench, and its seven rows had no value. Alone on 4 threads it took 1081 s at 55 % utilisation and 1136 s at 35 % (two runs side by side on commit bdd2906, the same routed slack at 55 % as the earlier run to the picosecond, so the flow repeats itself). The bench now allows 60 minutes, and the floorplan stays at 55 %.
