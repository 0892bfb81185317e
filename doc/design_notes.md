# Design notes

Each design failure met on the way, with its cause and its fix. Every figure is from the schematic, made by the section's own bench at the corner given: the channel by `benches/channel.py` and the fit script of `model/channel.py`, the front end by `frontend.sp`, `frontend_mute.sp` and `frontend_wander.sp`, the CTLE by `ctle.sp` and `ctle_dc.sp`, the slicer by `slicer_step.sp`, the clocked blocks by `dfe_sel.sp` and `deser.sp`, and the lane by `benches/lane.py` at tt over 156 compared bits.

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

## CTLE

**Boost short at ss_hot.** The first sizing (1 kΩ loads, 200 µA a side, 64 input fins) gave 12.5 dB at ss_hot, because gm/ID falls from 18 to 14 when hot and the Cs pole sat near 4 GHz. 192 input fins, 1.5 times the current and 1.1 times gm·Rs, with Rs·Cs kept, give 16.3 dB.

**Stage 1 linear range short at ss_cold.** At 0.665 V the single-ended 300 mV span, the tail and the input device leave about 0.1 V for the load. A 0.16 V load drop and a vcm that tracks the threshold give −121/+131 mV against the ±150 mV budget. The remaining gap is structural for this topology and stands in the pending list.

## Slicer and DACs

**Hysteresis after a run of zeros.** The slicer never flipped at +10 mV after a long run of zeros, because a NAND latch straight on the StrongARM outputs loaded them differently in each state. Inverters on the outputs, then set/reset drivers with a keeper, fixed it.

**Memory of 2 mV between decisions.** With the DAC drains on ip and in, a 3-fin reset did not finish in the low phase, so decisions near the threshold alternated. 6-fin resets and equalisers across ip–in and sp–sn fixed it.

**Shared DAC clock switch.** Its source node floated at a level set by the last decision, which gave memory and a slow DAC. Each bit now has its own clock gate, below the sign switch. A second attempt at a lean DAC with one shared evaluation gate and one steering pair, to cut the lane's device count, failed in the same way: 7 mV of offset at code 0 and the wrong sign at code 16, from charge sharing through the large shared node and the one-sided load of the steering pair.

**Undersized DAC clock gates.** At 1 fin per 4 sink fins they limited the current while ck was rising, so the trim to threshold step ratio came out at 2.6 instead of 1.5 and the LSBs were not binary. The gates are now sized to the current (1 fin per 10 µA, the two LSBs 1 fin per 5 µA).

**Operating point failed at ss_cold.** Inner nodes of stacked NOR enables and idle bit nodes floated. Pass-gate enables with pull-downs and 1-fin clamps on idle bit nodes fixed it.

**Threshold DAC saturates.** Codes above about 48 (118 mV at tt) are no longer monotonic, and no threshold is found at code 127. The DAC current starts with ck, while the input pair waits for the tail to pull its common source down from max(inp, inn) − Vt, so a large DAC current wins the race outright. Bit 6 is also weaker per unit than bits 4 and 5. Not fixed yet: the next tries are a degenerated input pair or a common source precharged apart from the input, and a wider bit-6 sign switch. Until then the logic must keep |thr| at or below 48.

## Clocked digital blocks

**Slow first mux.** An AOI22 mux with a 2-stack pmos pull-up, the late input at the top, gave about 40 ps of mux plus setup at ss_cold. Tri-state mux branches with the select devices at the rails and 4-fin pmos gained 5 ps.

**DFE loop too long.** Two clock inverters and an extra inverter before the qm select gave 50 ps at ss_cold and 56 ps at ss_hot. ck now drives the pass gates directly and the qm select comes from the slave's storage node, giving 38 and 43 ps.

**Keeperless flip-flops.** With no keepers the operating point failed at every corner from floating slave nodes. The slaves have keepers again; the masters stay keeperless, so the bench clock must start low.

**Operating point NaN when cold.** Nodes between two off devices carry almost no leakage at −40 °C, so the whole deck failed although every block converged alone. The decks set `rshunt=1e10`.

**Timestep too small at a breakpoint.** Fixed 0.5 ps steps ended a rounding error short of a source corner. The decks set `minbreak=1e-15`.

**ck_l ahead of ck_s.** ck_l came out 0.45 ps before ck_s at tt. The ck_l branch was cut to 5 and 20 fins, giving +1.6 to +4.9 ps.

## Lane

**Bit comparison chose a short overlap.** The first comparison tried only non-negative latencies, so with the received window starting after the pipeline fill it preferred an offset with a few error-free bits. It now tries every offset of the received stream into the sent one and requires 127 bits of overlap.

**Behavioural divider stuck at mid-rail.** A held node of the behavioural flip-flops sat between roff and gmin at the operating point, which put ck2g at vdd/2. A 1 GΩ leak on the held node sets it low.

**CTLE code from the widest raw eye was over-equalised.** The widest conditional eye in the small-signal model came at code 15, with h1 = −67 mV and h2 = −28 mV, because the eye grows with high-frequency gain. The code is now the one where h2 crosses zero, which is where the logic's CTLE loop on e[k]·d[k−2] settles.

**Lane run far over its CPU budget.** The first tt lane took 24 minutes, against 6. Of its 960 BSIM-CMG devices, 530 were in the six DACs, whose static code decoding used about ten gates a bit. The operating point alone took 30 s.

**Eye read inside the kickback.** With the sampling instant taken 4 ps after the ck_s edge, where the slicer bench places its decision, the tt conditional eyes read 169 and 179 mV against 200 and 210 mV at the edge itself (lane bench, tt), and the model disagreed by 44 %. By then the three StrongARMs' kickback is already on the CTLE output they share. We set the clock phase and read the eye at the ck_s 50 % crossing.

**Model centre later than the transistor eye.** In the tt eye plot (`make lane`) the transistor eye's zero crossings sit about 20 ps earlier than the small-signal model's conditional-eye centre, where the clock is placed. The lane is still error-free with 200 mV of eye there, but the gap is part of the model's disagreement and should close once the model carries the CTLE's large-signal transfer.
