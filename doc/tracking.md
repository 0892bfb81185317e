# Temperature tracking

A camera link is trained once, cold, at power-up. Its cable and front end then warm by more than 100 °C while video runs, and it is not trained again. rx_ctrl keeps adapting h1, dlev and the CTLE code in its track state with the same sign-sign loop it trains with, at the slower track shifts (STEP[7:4] = 7 for h1 and dlev, STEP[15:12] = 11 for the CTLE code, see Lane logic, Adaptation). The trims stay where the cold calibration left them, because calibration needs the front end muted. A mismatched slicer's offset moves with temperature, and the cold trims do not follow it. With the trims of a −40 °C calibration held at 105 °C, the worst offset after trim fails the 12 mV limit at ss and at ff. The model's slicers have no offset, so the figures below leave this drift out. The question is how much of the eye that leaves at 105 °C, and the answer we sign off is the model's `tracking` row. We also run the transistor lane on the codes that tracking ends with.

## Drift run

The model bench (`benches/lane.py --model-only`) simulates the blocks at the corner's process and supply at −40 °C and at 105 °C, and the bit model interpolates linearly between the two (Lane model, Parameter file). rx_ctrl then runs in Icarus against the bit model in one simulation of three steps:

| Step | Temperature | Words | What happens |
|---|---|---|---|
| train | −40 °C | until track, at most 30000 | training from reset, T_SETTLE cut to 100 words because the model has no replica to settle |
| drift | −40 to 105 °C, linear in time, updated every 16 words | 40000 (80 µs) | track with track_en set, PRBS7 counters cleared at the start |
| fresh | 105 °C | until track, at most 30000 | a start, so calibration and training run again from CTLE 8, h1 0 and dlev 0 |

A real warm-up takes minutes, so the drift is about a million times faster than the cable. 40000 words is what the CTLE code needs at its track shift to keep up at ss. With 12000 words it lagged one code behind.

`tracking_pct` is the margin on the codes at the end of the drift as a percentage of the margin on the fresh training's codes, both at 105 °C. The margin is taken to the thresholds that the codes set, 2·min(min(y | 1) − θ, θ − max(y | 0)) at the model's eye centre without noise, worst of the +h1 and −h1 slicers, with θ from thr_p or thr_m, the trim and the DAC steps at 105 °C. An eye height that ignores the thresholds would not see a wrong h1, dlev or trim (DR-4). The figure is 0 when the sequencer leaves track during the drift or rx_ctrl's PRBS7 checker counts an error there. The limit is 80 % at every corner, and `tracking_slow` reads the same figure at ss_hot alone.

## Codes over the drift at ss_hot

We look at the drift at ss, where the tracking figure is lowest and the hot eye smallest.

![Codes and margin over the drift at ss_hot](plots/tracking_ss.png)

The plot is the drift of `make tracking` (model), drawn from the `drift.json` that `benches/lane.py --corner ss_hot --drifted` saves with `python -m model.train --drift-result`. One row is recorded every 64 words, and the margin of each row is taken at that row's temperature on the codes at rx_ctrl's pins. Its parameter file and its whole trace are identical to those of the model bench's drift at ss_hot in the sign-off run on commit 9b37f39.

The data level falls from 93 to 51 codes as the main cursor at the slicer shrinks with temperature, and h1 moves from −5 to +2. The CTLE null, where the residual h2 crosses zero, sits at code 4.5 at −40 °C and 5.75 at 105 °C (model, from the same run's parameter file), so the code never rests. It steps between 4 and 5 up to 5 °C, reaches 6 at 81 °C and falls back to 5 at 102 °C, and each step down costs 18 to 35 mV of margin. The drift ended on such a low step, 774 words after the code went from 6 to 5. On CTLE 5 the margin at 105 °C is 127.5 mV, and with CTLE 6 and the same h1 and trims it would be 145.7 mV, 104 % of the fresh training (model, the sign-off run's parameter file at 105 °C). The least margin over the whole drift is 124.4 mV, and no PRBS7 error was counted.

## Every corner

Model bench, sign-off run on commit 9b37f39, wire 1, model. The codes are read from the end of each step of the same run.

| Corner | tracking_pct (%) | Tracked margin (mV) | Fresh margin (mV) | PRBS7 errors over the drift / words | End of the drift: ctle, h1, dlev; trims p, m, e | Fresh training: ctle, h1, dlev; trims p, m, e |
|---|---|---|---|---|---|---|
| tt | 112.3 | 137.2 | 122.1 | 0 / 39997 | 8, 0, 43; 1, 1, 0 | 8, 0, 43; −1, −1, 0 |
| ss_hot | 91.0 | 127.5 | 140.1 | 0 / 39997 | 5, 2, 51; 0, −1, −1 | 6, 2, 50; −1, 0, 1 |
| ss_cold | 91.0 | 127.5 | 140.1 | 0 / 39997 | 5, 2, 51; 0, −1, −1 | 6, 2, 50; −1, 0, 1 |
| ff_cold | 112.6 | 110.5 | 98.1 | 0 / 39997 | 10, −1, 33; 1, 1, 0 | 10, 0, 31; −1, −1, 1 |

ss_cold gives exactly the ss_hot figures because both corners are slow silicon at 0.665 V and the bench simulates both at −40 and 105 °C.

Two readings above 100 % need a word. The model's slicers have no offset, so each calibration stops one trim code either side of zero, whichever side the noise sends its first decision. A trim code is 3.2 to 4.3 mV at 105 °C. At tt the drift and the fresh training end on the same CTLE, h1 and dlev, and their trims differ by two codes on both data slicers, which is the whole 15 mV between them. Figures over 100 % therefore mean the fresh training's calibration landed on the worse side, not that tracking beats training. At ss_hot the cold trims are in fact about 6 mV better than the fresh ones on the model's offset-free slicers, and the whole shortfall comes from the CTLE code, one step under the fresh training's 6.

## On transistors

The ss_hot lane runs on the codes that tracking reached at the end of the drift (`benches/lane.py --corner ss_hot --drifted --no-steps`, schematic, wire 1, 152 bits of which 132 are compared). The blocks, the drift and the fresh training are simulated again in that run, the clock is placed at the model's eye centre for the drifted codes (Lane model, Eye centre), and the run with code steps is left out. Beside it is the sign-off run's lane at ss_hot on the fresh training's codes.

| | Drift's end codes | Fresh training's codes |
|---|---|---|
| Run | `make tracking` | sign-off run on commit 9b37f39, bench `lane` |
| ctle, thr_p, thr_m, thr_e; trims p, m, e | 5, 2, −2, 53; 0, −1, −1 | 6, 2, −2, 52; −1, 0, 1 |
| Model eye centre (ps) | 644.5 | 640.6 |
| PRBS7 errors / bits compared | 0 / 132 | 0 / 132 |
| Conditional eye, +h1 slicer input (mV) | 147.1 | 162.8 |
| Conditional eye, −h1 slicer input (mV) | 148.9 | 169.3 |
| Model eyes, +h1 / −h1 (mV) | 143.1 / 144.5 | 157.2 / 163.3 |
| Model against transistors (%) | 3.0 | 3.5 |
| Lane eye centre (ps) | 640.9 | 635.0 |
| rx_ctrl's PRBS7 checker on the lane's nibbles | 0 errors in 96 bits | 0 errors in 96 bits |
| Bits on which e fired; error stream offset | 4; not placed | 4; 0 (0 of 126 mismatched) |

On the drifted codes the lane is error-free over its 132 compared bits. Its conditional eyes are 16 and 20 mV smaller than on the fresh training's codes, which is the CTLE code one step lower, and the model sees the same loss (14 and 19 mV) and agrees with the lane within 3.0 %. A clean run of 132 bits shows that the thresholds sit inside the eye and proves no error rate.

The error stream could not be placed on the drifted codes, so `error_alignment` would have no figure there. The error slicer fired on 4 bits, at slicer inputs of 101.3 to 105.5 mV, while bits it left at 0 reached 103.8 mV (read from the same run's `lane.txt` at the ck_s edges). Its threshold thus sits near 103 mV, 6 to 7 mV above the model's 96.5 mV for thr_e 53, and the highest slicer input of the run is 105.5 mV, so e fires only on a handful of bits within 4 mV of its threshold. Within those 4 mV the decisions do not follow the input taken at the data slicers' edge, and the best offset (+1) mismatches 2 of 127 bits against 3 of 126 at 0. This is the gap between the dac bench's thresholds and the lane's error slicer that stands open as `dac_clock_edge`, here with a smaller eye.

## Running it

`make tracking` runs the lane above (about 12 minutes, 690 s of CPU, with two ngspice processes at once during the block runs) and then draws `doc/plots/tracking_ss.png` from its drift. `benches/lane.py --drifted` takes only a corner at 105 °C, and `--drifted --stage-only` stops after the drift with its figures and codes.
