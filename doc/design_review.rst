Design review
=============

Reviewers with no part in the design worked concrete failing cases through the plan, each from the specification and the plan alone. The first (DR-1 to DR-10) took the first plan, before any design work. The second (SR-1 to SR-4) read the plan and the specification again. The third (CR-1 to CR-5) took the plan as changed by the fixes of the second. A fourth (LR-1 to LR-7) read the first transistor lane's netlists and its sign-off run at every corner. A fifth (RR-1 to RR-9) took the plan as changed for the code register bank and start-up. A sixth (BR-1 to BR-17) read the built specification again, ran CI afresh in a clean clone and timed rx_ctrl on its own; the findings on the logic, its bench and the flow (BR-1 to BR-5 and the flow part of BR-17) are listed below with their fixes, and the rest stand with the steps that take them. Every finding is listed here with its failing case, its severity, the fix, and the test or run that covers it. A finding whose part is not built yet says so, and its case stands in ``signoff/pending``.

Severity is *binding* when a row of the specification fails and *risk* when margin or CI time is lost.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR-1
     - With the replica holding inn at vcm, stage 1 takes the pad's whole single-ended swing and cuts off on runs of zeros at ss_cold.
     - binding
     - Termination split into 2 × 25 Ω with the coupling capacitor on the tap, so inp swings about ±120 mV. vcm tracks the input device threshold. Stage 1 loads drop only 0.16 V.
     - ``benches/ctle_dc.sp`` (DC sweep of stage 1 over vcm ± 300 mV), now at every corner (LR-7). Range where the gain stays within 10 %: 325 mV at tt, 289 mV at ss_hot (−186/+103), 252 mV at ss_cold (−121/+131), 341 mV at ff_cold (schematic). Missed at ss_hot and ss_cold, in pending. ``benches/fe_ctle.py`` runs the front end and CTLE with PRBS7 through the channel and compares every bit with the model: worst 18.6 mV at ss_cold, eyes within 6.1 % (schematic against model, 136 bits, rows ``fe_ctle_worst_diff`` and ``fe_ctle_agreement``). The model carries each stage's large-signal behaviour as a circuit model (``doc/model.md``).
   * - DR-2
     - The error slicer's code runs past its DAC, and the loop then winds h1 to its rail.
     - binding
     - Separate trim DAC in each slicer. rx_adapt holds an update that would push a railed code, clears its integrator and sets a status bit. vbdac comes from a replica of the slicer input device.
     - Logic bench case ``dr2_rail`` with the 11 level scaled to 230 mV at tt and ±60 mV on the error slicer: h1 −5 against −6 with no offset, rail_dlev asserted, no code at a rail, h1 within one code over 2000 tracking words (model). The dac bench gives full scale at every corner: ±247 mV at tt, ±254 at ss_hot, ±184 at ss_cold, ±248 at ff_cold (schematic).
   * - DR-3
     - Scaling the channel's R and C with the corner moves its loss out of the specification.
     - binding
     - Driver and channel are bench parts with no rscale or cscale.
     - ``tests/test_channel.py`` runs the channel deck at rscale = cscale = 0.85 and 1.15 and gets the same loss within 0.05 dB. The channel bench runs at all four corners in ``signoff run``.
   * - DR-4
     - A threshold-free eye does not move when tracking is broken.
     - binding
     - Tracking figure is the margin to the thresholds that the codes set, with blocks simulated at both temperatures.
     - The model bench's ``tracking_pct`` is the margin to the thresholds after training at −40 °C and a drift to 105 °C, over a fresh training at 105 °C, with the blocks simulated at both ends at the corner's process and supply; it has no figure if track is left or a PRBS7 error is counted. Logic bench case ``drift_tracking`` at tt over 12000 words: 92.8 % with tracking, 64.7 % with h1 frozen, 93.5 % with the DAC step 20 % larger at the end (model). The model bench's own drift over 40000 words gives 103.2, 94.1, 94.1 and 104.3 % at tt, ss_hot, ss_cold and ff_cold (row ``tracking``).
   * - DR-5
     - dlev and h1 stepping on the same sign never move dlev − h1.
     - binding
     - Δdlev = sgn(e), Δh1 = sgn(e)·d[k−1].
     - Logic bench case ``dr5_signs``: from h1 = 20, dlev = 30 on a fixed pulse, h1 −13 and dlev 65 against −12.3 and 65.7 (model). The same-sign update is the logic fault ``logic_same_sign``, which ``signoff run`` plants in a copy, where it fails ``logic_bench``.
   * - DR-6
     - A transparent selecting latch rings when the slicers disagree.
     - binding
     - dfe_sel is a mux into a master-slave flip-flop whose output is the select.
     - ``benches/dfe_sel.sp`` at ss_cold and ff_cold with qp = 0 and qm = 1 for one UI after d[k−1] = 1 and after 0: no wrong decision at either corner, clock to d 17.8 ps at ff_cold (schematic, row ``select_disagree``). The lane counts errors on every pattern, 10 and 01 included: 0 errors over 156 bits at each corner.
   * - DR-7
     - Baseline wander about three times the budget and outside the model.
     - risk
     - 1.6 pF coupling, 240 kΩ bias and a 1 MΩ, 2 pF replica. The model's pattern response covers the whole 127-bit period.
     - ``benches/frontend.sp`` prints the high-pass corner: 539 kHz at tt, 410 kHz at ss_hot, 412 kHz at ss_cold, 743 kHz at ff_cold (schematic). ``benches/frontend_wander.sp`` at ff_cold: 1.34 mV of wander on inp − inn (row ``baseline_wander``, at most 2.4 mV, 1 % of the swing at inp).
   * - DR-8
     - CTLE boost at code 15 falls under 11 dB at ff_cold.
     - binding
     - Code 15 sized for more than 13 dB at every corner, zero near 0.7 GHz at tt, switch resistance counted.
     - ``benches/ctle.sp`` at code 15: 17.3 dB at tt, 16.3 dB at ss_hot, 19.4 dB at ss_cold, 17.0 dB at ff_cold. At tt with rscale = cscale = 0.85 it gives 15.0 dB and with 1.15 it gives 19.1 dB (schematic).
   * - DR-9
     - Stale error bits after each threshold switch push h1 up.
     - risk
     - Error bits ignored for L + 1 words after each switch.
     - Logic bench case ``dr9_blanking``: with 6 words of latency h1 settles 2.8 codes off without blanking and 0.13 codes off with it (model). rx_ctrl blanks after every code load, not only after a block switch, which also removed a limit cycle of h1 and dlev.
   * - DR-10
     - The line's bulk delay costs the lane 400 UI of simulation.
     - risk
     - The lane deck's T line carries 0.5 ns.
     - ``make lane-bulk`` runs the tt lane with the whole 50.1 ns delay for comparison with ``make lane`` at 0.5 ns. Both runs used codes with the sampling instant 4 ps after the clock edge (an earlier revision of the codes file). With the whole delay: 0 errors over 156 bits, eyes 168.8 and 178.9 mV. With 0.5 ns: 0 errors over 156 bits, eyes 168.9 and 179.2 mV. Same bits and errors, eyes within 0.4 mV (schematic, tt). The whole-delay run took about 40 minutes of wall time on a shared machine.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - SR-1
     - Error bits reached their deserialiser one bit ahead of the data bits, so each nibble slot paired d[k] with e[k+1], and h1 and dlev would adapt on the wrong samples.
     - binding
     - A second dfe_sel, with both inputs on the error slicer, retimes e on the same ck_l edge as d.
     - The lane bench places eout against the slicer input sampled for each d[k]: at every offset within four bits it finds the fewest mismatches over every threshold, and prints ``error_offset_bits`` (row ``error_alignment``, must be 0), failing on a tie or a weak winner. 0 at all four corners in the sign-off run of commit 86ad84f. The earlier measure judged e against the model's theta_e, which sits 6 to 22 mV under the lane's error slicer, and read −4 at ss_hot, where no sample was left clear of the threshold.
   * - SR-2
     - Binary codes that change during data can pass through 0 or full scale for a moment.
     - binding
     - The logic decodes every code (thermometer lines for the Cs bank, per-bit steering enables for the DACs) and holds new lines for two words before toggling code_load. code_reg loads the ±h1 enables and the CTLE lines in one reset phase of the slicers. See CR-2 and RR-1 to RR-7.
     - ``tests/rtl`` (tb_code_out, tb_code_map: every code of every field against the decks' own mapping). The ``code_step`` bench and the lane with code steps (part of the ``lane`` bench at tt and ss_hot), listed under RR-7 and RR-4.
   * - SR-3
     - Shorting inp to inn for mute leaves most of a live line's high frequencies across the CTLE input, so offset calibration would run on data.
     - binding
     - Series transmission gates between the coupled node and inp and between the replica and inn. In mute they open and inp and inn are tied to vcm.
     - ``benches/frontend_mute.sp`` with PRBS7 on the pad and lane_bias's vcm held by an ideal source: at most 0.037 mV on inp − inn over the four corners (schematic, row ``mute_residual``, at most 1 mV). With vcm changed by hand from 0.35 to 0.55 V in the same deck, the worst residual was 0.63 mV, with up to 1.3 mV left for about 0.3 µs after release.
   * - SR-4
     - The nibble interface had no bit order or timing.
     - binding
     - q[0] is the oldest bit and q changes on the falling edge of ck2g. The flow's input delays will come from the deserialiser's simulation.
     - The lane compares bits built from nibbles with q[0] oldest, so a swapped order shows as errors. ``benches/deser.sp`` checks order and timing at every corner: no order error in 20 nibbles, q changes within 9 ps of the falling edge of ck2g (rows ``nibble_order`` and ``divider_start``). The lane bench replays its transistor nibbles into rx_ctrl in Icarus, whose PRBS7 checker counts 0 errors over 112 bits at each corner, as the bench's own comparison does (row ``nibble_replay``). The flow's input delays are not built yet (pending).

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - CR-1
     - At power-up the coupling capacitor is empty and its 200 kΩ bias takes about 300 µs to settle, far past the 10 µs wait. On release of mute stage 1 would be off for up to 1.8 ms.
     - binding
     - A 30 kΩ switch from the coupled node and the replica to vcm, closed for 1 µs before the wait.
     - Built, with 7 to 22 kΩ gates (RR-8). ``benches/startup.sp`` from empty capacitors, with supplies, iref and the driver ramping at t = 0 and mute released after the shortest calibration: 0.03 to 0.12 mV from vcm over 2 to 10 ns after release at the four corners, and 255 to 338 mV with precharge held low in the same deck (schematic, row ``startup_release``, at most 5 mV).
   * - CR-2
     - Code registers clocked at 8 GHz sample a code bus that arrives skewed from the logic, so a 15 → 16 step can be caught half done.
     - binding
     - The logic holds a new code for two words and then toggles a load bit, which the analog side synchronises before loading all registers in the reset phase.
     - code_reg captures code_load on ck2g, which is related to ck_s, so no asynchronous crossing is left (RR-2). ``code_step`` prints the setup and hold of both retiming steps and the lines wrong after every load (row ``code_step_lines``).
   * - CR-3
     - With thr_e at dlev + h1, half of the (1, 1) samples sit near the threshold, so a one-bit lag of the error stream cannot be told from none.
     - risk
     - The lane bench finds the error-stream offset only on samples more than 14 mV from the threshold and prints how many it used.
     - ``error_offset_bits`` and ``error_bits_compared`` of the lane bench.
   * - CR-4
     - The series gate's resistance changes by about 2.6 times over the swing at ss_cold, a level-dependent loss that no bench measured.
     - risk
     - Gates sized to 32 fins, at most 468 Ω over 0.2 to 0.75 V at every corner (limit from the review: 2.2 kΩ).
     - Front-end AC runs at four corners with vcm at 0.40 and 0.55 V: loss at 4.1 GHz at most 0.7 % (schematic). The sweep scripts were not committed, and no row holds this figure yet.
   * - CR-5
     - With a fixed DAC current the step falls to about 1.6 mV at ff_cold, so the 11 level no longer fits in ±254 mV.
     - risk
     - Keep the replica bias for vbdac, or add 25 % to the unit current.
     - vbdac from a replica of the slicer input device. dac bench: step 1.95 mV at tt, 2.00 at ss_hot, 1.95 at ff_cold and 1.45 at ss_cold, where the replica does not follow (row ``dac_step``, pending).

Review of the first lane
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - LR-1
     - The channel rows stood on a ``tool:`` reason that did not hold. signoff asks a command bench for a ``cell`` only outside kind models, and the channel command read no corner header, so it printed the same figure at both −40 °C corners.
     - binding
     - The channel's ngspice deck includes the corner header, and the bench lists no cell.
     - ``channel_cold`` 13.22 dB at ss_cold and ff_cold, ``channel_hot`` 16.23 dB at ss_hot, both met in ``signoff run``. A unit test runs the bench with and without a header.
   * - LR-2
     - At code 59 the error slicer never fired at ss_hot and fired on every one at ff_cold, and thr_dac was monotonic only to code 48.
     - binding
     - Split slicer tails with 4 kΩ between them, 4 fF on the integration nodes, vbdac from a replica of the input device, and bits 5 and 6 re-sized. The logic finds thr_e at each corner.
     - ``benches/dac.py`` at every corner (rows ``dac_monotonic``, ``dac_dnl``, ``dac_step``, ``slicer_memory``): every corner reaches ±127, monotonic at tt, ss_hot and ff_cold, not at ss_cold, DNL 1.6 to 4.4 LSB against 1 (pending after three attempts). ``error_alignment`` 0 at all four corners on the logic's codes (lane bench, 156 bits).
   * - LR-3
     - The model was small-signal: its eye 13 to 58 % off the transistors and its centre about 20 ps late.
     - binding
     - A circuit model of each CTLE stage from DC and AC runs of that corner, the clock path from its own run, and two bench slips mended (clock source delay and driver idle level).
     - ``agreement`` 3.4, 3.8, 6.3 and 1.2 % at tt, ss_hot, ss_cold and ff_cold (lane bench in ``signoff run``, 156 bits). Centres within 2.0 ps of the front end and CTLE transient with the slicers in reset (row ``fe_ctle_centre``). The clocked lane's scan reads 5.7 to 7.7 ps earlier, which is kickback at the edge; both are printed.
   * - LR-4
     - The lane cost 7.7 CPU seconds a bit, 20 CPU minutes at tt.
     - risk
     - The DAC rework removed the idle clamps, 102 devices of the lane. The decode then moved into the logic, which removed 228 transistors from the six DACs, and code_reg came in with 376 (RR-5).
     - tt lane transient, 156 bits, on a shared machine: 604 s of CPU with the decode in the DACs (911 transistors), 491 s without it (727), 789 s with code_reg (1091). The lane stays pending against the plan's 5 minutes (``lane_cpu_time``).
   * - LR-5
     - dfe_sel's pass gates leave a master-slave overlap of one inverter, 22 ps of loop delay at ff_cold.
     - risk
     - Measured in the wire-load study, with the feedback loads swept on their own.
     - ``benches/dfe_loop.py``: three slicers with their DACs, both dfe_sel cells and clk_buf from a 530 Ω source. The loop margin is the next ck_s edge less the time the select settles within 10 % of vdd, and the race margin is the time the master's input first moves 10 % after the local inverse clock is under 10 %. At wire = 2 the worst are 48.8 ps (ss_hot) and 14.5 ps (ff_cold) (rows ``dfe_loop_margin`` and ``dfe_race_margin``, schematic); at wire = 1 the race margin is 11.8 ps at ff_cold. With the feedback loads at 2 times on top of wire = 2 the loop fails at ss_hot, where the slicer's q rises too slowly into 8 fF. With wire = 2 the first failing multiplier of the feedback loads is 2 at ss_hot, 3 at ss_cold and 4 at tt, and none of 1 to 4 fails at ff_cold (``first_fail_multiplier`` of the sign-off run).
   * - LR-6
     - The deserialisers stop at ss_hot when wire loads double.
     - binding
     - The load enable came a UI late behind a weak ck_l. The ck_l branch of clk_buf went to 6 and 26 fins, the divider's local clock and outputs were upsized, and the deserialiser's enable gates went to 2 and 3 fins.
     - ``deser`` at wire = 2: 0 order errors at four corners (row ``nibble_order_wire2``, schematic). Its divider check at ss_hot with wire = 2 reads 21, because ck2g crosses 0.4 ps after the half-UI sample while the divider itself toggles correctly; that is recorded in ``doc/wire_loads.md``.
   * - LR-7
     - The stage-1 range row left out ss_hot, which reads 289 mV.
     - risk
     - The row holds at every corner, and a second row at ff, 0.665 V and 105 °C.
     - ``stage1_linear_range`` at four corners and ``stage1_linear_range_ff_hot``: 252 mV worst at ss_cold, 290 mV at the fast hot crossing (pending with the attempts of ``doc/crossings.md``).

Review of the code register bank and start-up
----------------------------------------------

The plan changed for this step: the decode of every code moved out of the DACs, a register bank (code_reg) came between the logic and the ±h1 DACs and the Cs bank, the Cs bank became 15 thermometer units, and the precharge switch and its start-up bench were added. A fresh reviewer took the specification and the changed plan alone and worked the cases below by hand. The fixes were made before the design work.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - RR-1
     - One load pulse into 87 latches needs four FO4 stages, about 96 ps at ss_cold from the falling edge, so the lines land inside the next decision. A late 16-unit line leaves the DAC near code 0 for part of the integration, 15 to 20 mV at one decision.
     - binding
     - Only the lines that change while decisions count are registered: 28 ±h1 enables and 15 CTLE lines. thr_e (blanked for L + 1 words after each change, DR-9) and the trims (changed only in mute) go straight from the logic. The load pulses are gated per group from an early copy of the clock taken from ck_in, and each line driver is sized to its load.
     - ``code_step`` (code_reg, the +h1 slicer with its DACs, clk_buf and both CTLE stages as loads): enable lines settled 34.7 ps before the next rising edge of ck_s at ss_hot, 36.4 ps at ss_cold and 46.1 ps at ff_cold, against 10 ps (row ``code_step_enable_margin`` at ss_hot, the others run outside sign-off). Line skew 9.1, 7.0 and 2.7 ps, which misses the review's 5 ps goal at ss. The ``code_reg`` bench, with the lane's whole ck_s load and seven loads that move all 43 lines both ways, reads 38.4, 39.3, 44.5 and 48.2 ps at ss_hot, ss_cold, tt and ff_cold (row ``code_reg_enable_margin`` at ss_hot), and the lines first move 0.9 to 3.3 ps after ck_s falls (row ``code_reg_start_margin``, at most 20 ps, so that they can settle before ck_s rises).
   * - RR-2
     - Two flip-flops at 8 GHz give an MTBF of about a minute if the toggle arrives at any phase.
     - binding
     - code_load leaves rx_ctrl on the word clock, which is ck2g divided by four, so code_reg captures it on ck2g and moves it to the early clock and ck_s with flip-flops on related clocks. No asynchronous crossing is left.
     - ``code_step`` prints the setup and hold of both retiming steps: at least 44/36 ps (ck2g to ck_s) and 80/19 ps (ck_s to the early clock) over ss_hot, ss_cold and ff_cold.
   * - RR-3
     - A bus that changes on the word edge of the previous toggle loads a mix of two codes, and latches that power up at random start calibration on a wrong code.
     - risk
     - The logic keeps the lines still from two words before each toggle to one word after, and issues one load right after reset, inside precharge.
     - A check in rx_code_out stops simulation on a hold fault (``tests/rtl``, with a planted early toggle that must stop tb_code_out). The logic bench checks the hold and the load after reset in every scenario. ``code_step`` starts every latch opposite to its first code and reads 0 lines wrong after the first load at ss_hot. Until the toggle chain was started quiet, the operating point could leave its two ce-domain flip-flops apart, and a start-up pulse loaded the bus 0.28 ns into the run, before the first request, so the earlier runs at ss_hot, ss_cold and ff_cold read that pulse rather than a toggle.
   * - RR-4
     - A Cs unit switched in under data must charge to the source differential, a spike of 50 to 65 mV at the slicers.
     - risk
     - The CTLE lines leave code_reg with slow edges, 312 to 520 ps from 10 to 90 %.
     - ``code_step`` prints the edges. At tt and ss_hot the lane bench runs a second lane beside its own that steps the CTLE 7 → 8 and back just before the isolated 1 after the longest run of 0s and the isolated 0 after the longest run of 1s, counts its errors (row ``code_step_errors``) and prints the worst deviation from a static run at the new code (``ctle_step_dev_mv``). Its PRBS7 period starts where both bits come within the first 80, so the run ends 32 bits after the second step.
   * - RR-5
     - Static levels on the register's outputs in the lane would put ideal sources in place of a block of the IP.
     - binding
     - code_reg is in every lane run, with DC sources only on the logic's side.
     - The lane bench at every corner, with code_reg on transistors.
   * - RR-6
     - A large register bank and a long code-step lane run break the CI time.
     - risk
     - 43 registered lines; the DAC steps are checked in a block bench; the lane run with code steps runs at tt and ss_hot only.
     - CPU of each bench is recorded in the README.
   * - RR-7
     - A code-step run over about 127 PRBS bits can pass with the faults it should find.
     - binding
     - A block bench with the input held just beyond both static thresholds, counting decisions around each load that agree with neither code, for h1 15 ↔ 16 and 63 ↔ 64; every line is read back after every load.
     - ``code_step`` at ss_hot (rows ``code_step_disagree``, ``code_step_lines`` and ``code_step_enable_margin``). With the lines wired straight from a skewed bus the count is 17 of 144 at ss_hot (a run, not a switch in the product). The planted fault ``code_reg_pulse_phase`` (pulse gates on the inverse clock) was caught by ``code_step_lines`` in the sign-off runs up to commit 89b4eaa and is now aimed at the shorter ``code_reg`` bench, whose lines leave 80 to 96 ps after ck_s falls with it at every corner (row ``code_reg_start_margin``). There ``code_reg_lines`` catches it only at ss_hot, and the enable margin grows, because it is taken to the first ck_s rise after the lines move. With the input 2 LSB beyond both thresholds a load in the high phase flipped no decision, so the disagreement count alone does not catch that fault. The levels now clear each code's static bracket by 2 LSB plus 5 % of the threshold, because the threshold moves by about 4.4 % with the phase of the 2 ps time grid against ck_s, and a source corner 9 ps before an edge shifted that phase and turned one ff_cold decision (see the design notes, Slicer and DACs).
   * - RR-8
     - In mute inp and inn are tied to vcm, so a figure read at release is 0 whatever the precharge did. The bench must also reach the hot end.
     - binding
     - The figure is the worst of inp and inn against vcm from 2 to 10 ns after release, at all four corners, with a copy of the front end whose precharge is held low in the same deck.
     - ``startup``: 0.03 to 0.12 mV with precharge and 255 to 338 mV without (row ``startup_release``). The longest calibration and an iref ramping over 1 µs were not run.
   * - RR-9
     - Precharge on a restart with a live line stores the last 45 ns of data on the coupling capacitor.
     - risk
     - Precharge is driven only after reset. A restart keeps mute and leaves the capacitor alone.
     - The logic bench's ``sequence`` case: 500 words of precharge after reset with one load, and none after a restart from track.

Review of the built specification
---------------------------------

The reviewer read the netlists, the logic, the model and the benches again, ran CI in a clean clone, and synthesised and timed rx_ctrl alone. The findings on the logic, its bench and the flow are below. The flow figures come from ``bash flow/run.sh`` on commit 39c8194 (layout, routed, each corner timed alone with the 5 % derate), and the sign-off run of ``.ci/run`` on a fresh clone of commit 53f0072 gave the same slack, cells and area. The logic figures come from ``benches/logic.py`` on the same RTL (model).

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - BR-1
     - data_word loads on the ck2g edge where wck falls, so every path from it has 1 ns, and rx_adapt's update from the word to h1 is about three times that. Routed: −3.311 ns at the slow corner, −1.095 ns at the fast one.
     - binding
     - A word register on wck in rx_ctrl for every reader. rx_adapt registers each word's votes and drops the word in that register when a code steps, tests the step with masks, works the rail checks out for −1, 0 and +1 and then selects, and registers its shift masks. rx_offset_cal's ones count, the PRBS counts and reg_rdata are registered, the trims step to a neighbour worked out ahead of the decision, and rx_code_out tells a change from its codes rather than from the decoded lines. A stepping vote reaches the lane two words later than before, and the blanking covers L + 2 words (``doc/logic.md``).
     - ``setup_slow`` and ``setup_fast`` met: +0.010 ns at the slow corner (rx_adapt's CTLE gear) and +0.161 ns at the fast one, with 0 route violations (flow). ``tests/rtl`` (the step thresholds at exactly 2^shift both ways and the word dropped on a step in ``tb_adapt``) and the logic bench pass, 0 failures in 10 cases.
   * - BR-2
     - rst_n was timed as a synchronous input of wck with a 150 ps budget and missed ck2g recovery, although wck stands still in reset and every flop on rst_n is a synchroniser or is held by its enable.
     - risk
     - A false path from rst_n in ``flow/rx_ctrl.sdc``, with its reason beside it.
     - No asynchronous miss at either corner. On the RTL before this step the slow corner had missed by −176 ps at ``deser.err_word[14]`` (flow, outside the project).
   * - BR-3
     - The flow bench printed only the worst slack of each group, so registers that lost their clock would pass with better slack.
     - binding
     - ``flow/timing.tcl`` counts the register clock pins that no clock reaches and the endpoints without a constraint at both corners, and the row ``flow_unclocked_endpoints`` holds the worse corner's total at 0.
     - 0 at both corners (flow). ``tests/test_flow_bench.py`` reads a count of 594 through and fails on a missing or garbled count line. With the clock root's pin matching undone on a copy, 32 of 754 clock pins moved, and ORFS stopped at placement repair (RSZ-3006, no buffer may go before the root's input). Timed on that copy's placed database with ``flow/timing.tcl`` unchanged, the counts were 722 clock pins and 827 endpoints at each corner, while the wck setup group read +515 ps. The slip is therefore not a planted fault of its own, because the flow stops before the count, and ``flow_late_derate`` stays the layout fault.
   * - BR-4
     - ``dr2_rail`` compared h1 with its own run without offset and ``dr9_blanking`` with its own reference, so with the same-sign fault both passed. The level tolerance was 3 codes against a worst error of 0.86.
     - risk
     - dr2's offset-free run against the model's codes within 2, dr9's reference against the model's h1 within 1, level tolerance 1.5 codes.
     - The same-sign fault fails 8 of the 10 cases, against 6 before (the four trainings, dr2_rail with h1 at 62 against the model's −5.4, dr5_signs, dr9_blanking with its reference at 30.5 against −2.7, drift_tracking). Worst level error of the clean trainings 0.72 codes (ss_hot dlev). With the regenerated files dr2's 230 mV level of 11 no longer drove thr_e past the DAC's 263 mV full scale, so rail_dlev was never set; the case now sets the full scale halfway between the levels of 11 and 10 (design notes, Logic).
   * - BR-5
     - The logic bench read parameter files written before the DAC and code_reg rework and fell back to a synthetic set when they were missing, which a unit test asserted.
     - binding
     - A missing corner file stops the bench with exit 2. ``make params`` writes the four files from the present cells with ``python -m model.params``, and each file names its command and the digest of every cell and source it was made from.
     - ``tests/test_train.py`` removes a file and expects exit 2, and ``tests/test_params.py`` checks each committed file's digests against the present cells. The regenerated files move the DAC step by 3.5 to 4.7 % (1.451 to 1.510 mV at ss, −40 °C) and the eyes by at most 1 mV (model).
   * - BR-11
     - The threshold DAC's bits do not scale: evaluation and steering gates and wire do not follow the sinks, and bits 5 and 6 carry patched fins. DNL 5.22 LSB at tt and 5.92 at ff_cold, ss_cold not monotonic, its step 1.51 mV.
     - binding
     - Unit-cell bits with a local enable buffer a line, and a unit current that follows the corners; clk_buf's ck_s branch at 15 and 52 fins for the extra gate load.
     - Tried in a scratch copy, not in the cells yet: DNL 0.11, 0.25, 0.09 and 0.03 LSB, monotonic, steps 1.818, 1.546, 1.531 and 2.224 mV at tt, ss_hot, ss_cold and ff_cold (dac bench, schematic). Neither a drain-current nor a transconductance replica tracks what the unit needs (0.41 to 1.7 of tt), and at wire = 2 the step rose 36 to 47 %, the slicer's decision at ss_cold slowed to 60.0 ps and code 127 moved 56 mV with the bit before (design notes, Slicer and DACs). ``dac_dnl``, ``dac_monotonic`` and ``dac_step`` stay in ``signoff/pending``.
   * - BR-12
     - The model's thresholds come from a slicer clocked more sharply than the lane's and from ideal enables, so the lane's error threshold sits 8 to 27 mV over the model's theta_e.
     - risk
     - The lane's error and trim enables through the logic's output cell (``benches/logic_out.sp``, BUFx2 with its 4 fF), and the dac bench through clk_buf with the lane's ck_s load. A row holds the lane's error threshold within 5 mV of the model's (``error_threshold_agreement``).
     - The lane part is in (``tests/test_lane_bench.py`` checks each enable's driver and level). The dac bench's part was built with the unit-cell DAC and waits with it, so the row and ``dac_clock_edge`` stand in ``signoff/pending`` with the lane's figures.
   * - BR-13
     - code_reg loads 1 of 9 steps at ss_hot with doubled wire loads, and xsync keeps 1.9 to 4.3 ps of setup there.
     - binding
     - 2-fin write paths in the ce-domain flip-flops and the enable latch, 6 to 9-fin line drivers, a faster clk_div output (which launches q1 about 12 ps earlier), code_step with the lane's ck_s load and a last window one CTLE edge longer.
     - Rows ``code_step_*_wire2``, ``code_reg_*_wire2`` and ``divider_start_wire2``. Scratch runs: code_step 0 of 142 decisions wrong with 33.7 ps of enable margin at ss_hot, wire = 2; code_reg 0 lines wrong, xsync setup 21.8 ps there and hold 28.8 ps at ff_cold; deser 0 divider errors at every corner at both wire values (schematic).
   * - BR-14
     - Stage 1 cannot hold its gain within 10 % over ±150 mV at 0.665 V.
     - risk
     - A 30 and 20 Ω tap, reviewed first (TR-1 to TR-14 below), keeps stage 1 inside its range at its real swing; ``stage1_linear_range`` is ``out_of_reach`` with three attempts.
     - ``stage1_gain_at_swing``: 5.0, 9.7, 8.0 and 3.5 % at tt, ss_hot, ss_cold and ff_cold, 6.1 % at ff, 0.665 V, 105 °C (ctle_dc, schematic).
   * - BR-15
     - The error slicer's threshold seems to depend on the bits before it in long-run patterns.
     - risk
     - Each DAC bit's switched node needs a clocked precharge; slvt resets and a wider equaliser on ip and in take most of the slicer's share.
     - Cause traced in scratch runs (design notes, Memory at large codes): the switched nodes carry it, kickback does not, and in the long-run pattern most of the 3 mV is the CTLE output still settling at the sampling instant. The memory bench and its row are not in yet (``signoff/pending``, slicer_memory_codes).
   * - BR-16
     - Mismatch beyond the slicers is never run.
     - risk
     - The mismatch bench in the lane's clock and CTLE, with lane_bias and the DACs drawn.
     - Built in a scratch copy: lane_bias's small mirrors spread the CTLE tail from 127 to 514 µA and the DAC step from 0.68 to 5.51 mV over 20 seeds at tt, and the bench costs 1917 s of CPU. Not in yet (``signoff/pending``, dac_step_over_seeds).
   * - BR-17 (flow)
     - The flow started last, its repair was capped to keep the run short, and detailed routing took most of its 15 minutes.
     - risk
     - The flow's rows lead the limits, so it starts first. With timing closed the caps are gone (``SKIP_LAST_GASP``, ``TNS_END_PERCENT``, the 30-iteration post-CTS repair), and the floorplan is at 55 % with a placement density of 0.60.
     - ORFS took 1049 to 1324 s on 4 threads with other runs sharing the cores, 713 to 764 s of it in detailed routing (five passes from 1717 violations), against an aim of 8 minutes. The time of each step is in the design notes (Flow). In the sign-off run of 53f0072 the flow took 1957 s beside every other bench, and the whole ``.ci/run`` 3293 s with 325 CPU minutes, so ``ci_time`` stays in ``signoff/pending``.

Review of the attenuating tap
-----------------------------

The plan changed for stage 1 (BR-14): the termination became 30 Ω from the pad to the tap and 20 Ω from the tap to vss, so inp sees 0.4 of the line swing in place of half. A fresh reviewer took the specification and the changed plan alone and worked the cases below by hand and with short numerical checks. Their tests were run before the tap went into ``cells/rx_frontend.sp``. The figures in the last column come from ctle_dc, frontend, frontend_mute, frontend_wander, startup, fe_ctle and the model bench on scratch copies of the project with each tap (schematic, model where named), run before the threshold DAC rework, and from the project's ctle_dc after it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - TR-1
     - The headroom terms given for stage 1 at +150 mV at ss_cold (0.244 V of load drop, 0.13 V on the input device, a 0.126 V rise of its source, 0.1 V of tail) add up to 0.600 V, which would fit 0.665 V, so they do not show that the stage cannot reach its range.
     - risk
     - Measure the stack on the transistors.
     - ctle_dc deck at ss_cold, +150 mV: load drop 0.244 V, input device 0.101 V, source 0.194 V at vcm plus a 0.126 V rise, 0.665 V in all, with the gain at 0.84 of its value at vcm. The sum left out the source's own level, and its 0.1 V of tail is the other side's tail at −150 mV (0.078 V). The gain holds within 10 % only with about 0.15 V on the input device, so the stage needs about 0.71 V. This is the third attempt recorded on ``stage1_linear_range``, now ``out_of_reach``.
   * - TR-2
     - The real swing at inp must be one figure, taken where it is largest.
     - risk
     - The PRBS7 peak of abs(inp − inn) through the 13 dB channel at ss_cold with R and C at 1.15, slicers in reset.
     - 128.2 mV with 25 and 25 Ω, 102.5 mV with 30 and 20 Ω (fe_ctle deck, schematic). ctle_dc types the 102.5 mV and says it must be measured again when the termination changes.
   * - TR-3
     - With the CTLE gain unchanged, the eye at the slicers scales by about 0.8.
     - binding until shown
     - Keep stage 1's gain and show the eye rows and the vertical margin with the tap.
     - Model bench at ss_hot: vmargin 114.5 mV against 143.5 mV with 25 and 25 Ω (row at least 10 mV), eyes 133.9 and 138.1 mV. Transistor lane at ss_hot: 0 errors in 132 bits, eyes 137.8 and 140.2 mV against 162.8 and 169.2 mV (rows at least 40 mV).
   * - TR-4
     - Stage 2 sees stage 1's output swing and has no linearity row of its own.
     - risk
     - A row on stage 2's gain change over the input that stage 1 hands it (``stage2_gain_at_swing``).
     - ctle_dc: 8.3, 13.7, 4.8 and 5.4 % at tt, ss_hot, ss_cold and ff_cold, and 16.3 % at ff, 0.665 V, 105 °C, against 17.5, 24.8, 10.9 and 11.9 % with 25 and 25 Ω. Its input device keeps 0.09 to 0.12 V at +100 mV because its gate sits at stage 1's output level, so the row stands in ``signoff/pending``.
   * - TR-5
     - Return loss at the pad with its 200 fF.
     - none
     - None; 50 Ω in all is kept.
     - frontend s11: −17.76, −15.27, −15.26 and −17.74 dB at the four corners, −15.23 dB at worst over the crossings.
   * - TR-6
     - High-pass corner and baseline wander.
     - none
     - None; the tap ratio does not enter either.
     - Corner 410 to 748 kHz; wander 0.87, 0.73, 0.71 and 1.04 mV (frontend, frontend_wander).
   * - TR-7
     - Replica, mute and precharge with the smaller swing.
     - none
     - None.
     - Mute residual at most 0.026 mV. startup 0.075, 0.045 and 0.028 mV at tt, ss_hot and ss_cold; ff_cold stopped with timestep too small at the rise of precharge, where ac and vcm sat within 2 mV of each other, and runs with gear integration (0.131 mV, startup, schematic).
   * - TR-8
     - The noise node of the statistical model changes the margin by 1.9 dB with the tap.
     - risk
     - Name the node and refer the noise to it through the front end.
     - Goes with the statistical eye from pulse responses (BR-10), not built in this step.
   * - TR-9
     - Offset trim range shrinks if gain is added to win back the 1.9 dB.
     - risk
     - No gain is added.
     - ``offset_trimmed`` in the slicer bench.
   * - TR-10
     - DAC and DFE range hold while the net gain stays within 1.15 times the old plan's.
     - none
     - None; the gain falls.
     - dac bench thresholds against the model's levels.
   * - TR-11
     - Fixed losses in mV (DAC dither, cold trims) take a larger share of a smaller eye.
     - risk
     - None beyond TR-3.
     - Model tracking at ss_hot: 100 % with the tap against 82.4 % without (model bench, scratch).
   * - TR-12
     - Agreement of model and transistors over the new operating range.
     - risk
     - The stages' DC transfers are swept past the peak swing already.
     - fe_ctle agreement 4.0, 4.5, 5.2 and 2.2 %, centre within 3.9 ps, worst difference 17.8 mV. The model's stage 2 table leaves out stage 1's common-mode shift (design notes, CTLE).
   * - TR-13
     - The passive spreads are not crossed with every corner.
     - risk
     - Run the blocks at the crossings of ``benches/crossings.toml``.
     - Stage 1 at the real swing: 11.1 % at ff, 0.665 V, 105 °C with R and C at 1.15, within 10 % elsewhere; stage 2 23.9 % there (``doc/crossings.md``).
   * - TR-14
     - Energy.
     - none
     - None.
     - Lane at ss_hot 0.164 pJ/bit with the tap.

Review of a reference-pair threshold plan (not built)
-----------------------------------------------------

A plan to take every threshold through a second input pair in each StrongARM, fed from a static current-steering ladder into two resistors (halves of 2^k units, so the reference common mode stays put), went to a fresh reviewer with the specification alone. The plan was not built, because the scratch runs in the design notes (Slicer and DACs, "A reference pair in place of the current DAC") showed a 1 % per mV dependence on the reference's common mode, and the findings below add mismatch and noise. No test exists for them yet. The figures come from the reviewer's hand estimates and single-device DC runs of the ASAP7 models (model figures, not the slicer).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test it needs
   * - RR-1
     - Unit sinks at 0.25 µA a fin run in weak inversion (gm/Id 27 to 43 /V), so with 10 mV of Vth sigma a fin the 63 to 64 carry has a DNL sigma of 3.7 LSB at tt and 4.8 at ss_cold.
     - binding
     - Three unary MSBs of 16 units and four binary LSBs, and each unit a stack of series fins near gm/Id 10 /V.
     - dac bench in the mismatch run, DNL and monotonicity for every seed.
   * - RR-2
     - A reference node of 4 kΩ and 11 fF keeps about 0.5 mV of the last decision's kickback at the next one, which is the memory limit.
     - likely
     - Size the decoupling from the error bits' blanking (about 100 fF, 400 ps), not from one UI.
     - memory after 64-UI runs at ±127 and the trained codes.
   * - RR-3
     - Shot and kT/C noise of the reference nodes add about 1.9 mV rms a slicer, which no transient shows and the model leaves out.
     - likely
     - 100 fF a node and an RC filter on vbdac; the model takes the reference noise from a noise run.
     - ``.noise`` of the reference at idle and at ±127, 105 °C.
   * - RR-4
     - The exact threshold needs equal common modes at the decision, and the CTLE's and the ladder's come from unlike networks and kick differently; gm moves 0.4 to 1.6 % per 10 mV.
     - likely
     - A scaled replica of the CTLE output stage sets the reference common mode.
     - threshold at ±32, ±64 and ±127 with the reference common mode forced ±20 mV off.
   * - RR-5
     - One vbdac for six DACs lets a code change kick every unit of the lane (about 5 mV on vbdac when the error slicer's code jumps).
     - likely
     - A local filter on vbdac at each DAC and make-before-break steering.
     - DFE bench with the error slicer toggling under PRBS, rp − rn of the data slicers within 0.5 mV.
   * - RR-6
     - The reference pair takes half of each side's current and adds a drain to ip and in, so the integration gain falls by 1.5 to 2 and the decision slows.
     - likely
     - Budget the four-input slicer again, with larger tails or a smaller reference pair whose ratio the model carries.
     - decision time against overdrive at ss_cold with doubled wire loads, in the DFE loop bench.
   * - RR-7
     - With halves of 2^k units a code of 1 moves rp − rn by 2·Iu·Ra, not 4·Iu·Ra.
     - minor
     - Size Ra from 2·Iu·Ra = 2 mV.
     - dac bench step at tt.
   * - RR-8
     - A positive code that sinks from rp gives a negative threshold.
     - minor
     - Positive codes sink from rn.
     - thresholds at ±64 with the sign of the code.
   * - RR-9
     - At thr +127 with trim +31 the quiet node reaches vdd and the pmos push loses its current.
     - minor
     - Keep the quiet node 100 mV under vdd at the largest sum.
     - thresholds at ±127 with trim −31, 0 and +31.
   * - RR-10
     - A trim unit of 1.5 thr units is not a whole number of fins.
     - minor
     - Units of 2 and 3 fins from one vbdac.
     - trim step over thr step within 1.5 ± 5 %.
   * - RR-11
     - The reference settles with its own time constant after each load, and enp and enn both high would short rp to rn.
     - likely
     - Wait about 6τ after each code step in calibration, and an idle reset of the decode.
     - logic unit test of the decode with a planted both-enabled bug.
