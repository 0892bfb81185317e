# Lane model

The model gives the slicer input y at each sampling instant of the PRBS7 period, for every CTLE code, at one corner and temperature. The logic is trained on it, the bench clock is placed at its eye centre, and the statistical figures are computed from it. It is built from block simulations that the same run makes at the corner's process and supply, and it never reads a result of an earlier run.

## Signal path

The pattern is periodic, so we work on one period of 127 bits, sampled 64 times a UI.

| Step | How it is modelled | Where it comes from |
|---|---|---|
| Driver | 0 to 1.2 V open circuit behind 50 ohm, 25 ps linear edges | `model/driver.py` |
| Channel | the lane's SPICE view: the vector fit of S21 less its bulk delay, then 0.5 ns of T line | `model/channel.py` at the temperature |
| Pad | the line's Thevenin voltage into the pad impedance, `V_pad = H Z / (Z + 50)` | AC run, `i(vpad)` |
| Front end | linear transfer from pad to inp - inn | AC run at the pattern harmonics |
| CTLE stage 1 and 2 | stage model, simulated in time (below) | DC sweeps and AC run |
| Slicer input | outp - outn, less its value with both inputs at vcm | |

Each linear step is exact on the harmonics of the period, and the high-pass of the front end is in because the pattern's lowest harmonic is 63 MHz and nothing is truncated. The slicers load the CTLE in their reset state, as in the AC run. With the slicers clocked at the model's centre, the transistor eyes at the sampling edge moved by under 1 mV at ss_cold (`benches/fe_ctle.py` with and without `--clocked`, 136 bits each), so the clocked load is left out.

## Stage model

Each CTLE stage is four nodes around the kit's own devices: the two sources, each with its tail, its half of the Cs bank to ground and Rs between them, and the two drains with their load resistors. The input and tail devices are tabulated from DC sweeps of the stage's own device cards (input device over gate and drain voltage, tail over drain voltage at the simulated vbn). RL, Rs and the Cs units are read back from ngspice, so rscale and cscale are in. Four capacitances stand for the parasitics: one on each source, one on each drain, and the input device's gate-source and gate-drain capacitances, which couple the input's slope into the sources and drains. They are fitted to the AC run over all 16 codes up to 12 GHz. The fitted gate-source capacitance comes out at 65 to 113 fF, about what 192 fins carry. The model is integrated with Heun's method at 1 ps, vectorised over the codes, after 12 bits of settling.

We need this much because of how stage 1 is driven. inn is the replica of the line's DC level, so stage 1 sees the whole signal on one input and passes about plus or minus 80 mV of common mode to its outputs at ss_cold. When the common mode falls, stage 2's sources fall with it, and its tails leave saturation. The sources are also held by Cs, so a fast input step lands on the bare pair. Both effects cut stage 2's output at about plus or minus 200 mV, where its DC transfer reaches plus or minus 320 mV. A Wiener block (the stage's AC transfer, then its DC transfer) cannot see either, because its DC curve was taken with the sources free to follow. Fed with the transistors' own stage inputs from the ss_cold front end and CTLE transient (`benches/fe_ctle.py`, slicers in reset), stage 2 as a stage model missed the transistor output by 6 mV rms over the period, and as a Wiener block by 53 mV.

The fitted stages are not exact in small signal. Up to 8 GHz, stage 1 is up to 8 to 10 % off the AC run and stage 2 about 1 %. A linear correction filter on each stage's output can make them exact, but it made the agreement with the transistor transient worse at every corner we tried (ss_cold 8.1 against 6.1 %), so it is computed and reported but not applied.

## Eye centre and samples

The centre is the sampling instant of bit 0, counted from its launch at the driver, where the worse of the two conditional eyes is widest. A wide eye is flat on top, so we take the middle of the phases within 2 % of the best. The bench clock source is then delayed by the centre less the clock path (bench source to ck_s, from the clock run) less half the source's ramp, since the path is measured from the source's 50 % point.

## Statistical eye

Each sample carries Gaussian noise of sigma `sqrt(sn^2 + (dy/dt sj)^2)`, with sn = 0.8 mV and sj = 1 ps by default. The 1e-12 eye of a DFE slicer is `min(y - Q s | 1) - max(y + Q s | 0)` over the bits it decides, with Q = 7.03, so every bit keeps its own error probability under 1e-12. With codes, the margin to the threshold they set is `2 min(min(y - Q s | 1) - t, t - max(y + Q s | 0))`, with t = V_thr(code) + V_trim(trim) - offset. Every figure of this kind is an estimate under those assumptions, and a transistor run proves no such rate.

The 19 dB channel is the same cable and connectors with the cable sections lengthened by 1.170 (11.7 m of coax), so that the RLGC model loses 19.00 dB at 4 GHz at 105 C. It is used as S21 of the RLGC model with its bulk delay replaced by the lane's 0.5 ns.

## Block runs

Three ngspice processes a temperature, each of one thread.

| Deck | Contents | Gives | CPU at tt |
|---|---|---|---|
| chain | bias, front end, both stages and three slicers in reset, wired as in rx_lane | AC at 635 pattern harmonics for 16 codes, pad impedance, front end from 10 kHz | 3 to 4 s |
| dc | bias, stage copies, one input and one tail device | both DC transfers, device tables, RL, Rs, Cs, vcm, vbn | 6 s |
| clock | clock buffer, three slicers and their DACs | bench source to ck_s delay | 10 to 12 s |

The DAC thresholds come from `benches/dac.py` (`measure(corner, run_dir, temp)`), interpolated linearly between the codes it measures. The stage fit and the 16 codes' responses add about 10 s for each temperature and channel. At tt, the blocks at -40, 25 and 105 C with the lane's channel at all three and the 19 dB channel at two took 67 s of ngspice and 56 s of Python, without the DAC bench.

## Parameter file

`python -m model.params --corner C --lane-ui 7.51` writes the bit model's file to `tests/cases/params/C.json` from block runs at -40 and 105 C. `latency_words` follows from the lane's pipeline. The oldest bit of a nibble reaches the ck2g edge that captures it 7.26 to 7.51 UI after its sampling edge (lane runs at the four corners). We allow 4 UI for the code load to reach the slicers. The first nibble wholly on new codes is then captured 12 UI after the toggle, rx_deser4 loads the word that starts with it 24 UI after the toggle, and the word logic reads it at the next rising edge of wck, 2 words after the toggle. A code load over 4.5 UI would make it 3.

## Agreement

The table compares the model with the whole transistor lane (`python -m model.agreement --corner C --run-lane`, codes of `model/codes_tt.toml`, 153 bits, schematic), and the centres with the front end and CTLE transient (`benches/fe_ctle.py --corner C`, slicers in reset, 136 bits, schematic). The lane's eyes are read at the ck_s crossing, which the model's centre places.

| Corner | Lane eyes +h1 / -h1 (mV) | Model eyes (mV) | Agreement | Transient centre (ps) | Model centre (ps) |
|---|---|---|---|---|---|
| tt | 195.5 / 209.1 | 189.4 / 203.9 | 3.1 % | 630.9 | 630.9 |
| ss_hot | 182.8 / 192.5 | 175.8 / 188.2 | 3.8 % | 638.7 | 636.7 |
| ss_cold | 276.5 / 263.8 | 258.8 / 256.8 | 6.4 % | 644.5 | 642.6 |
| ff_cold | 183.2 / 192.5 | 179.9 / 189.6 | 1.8 % | 611.3 | 613.3 |

The centre is taken from the transient with the slicers in reset because in the clocked lane each edge's kickback cuts the eye short from that edge on. A phase scan of the clocked lane's own waveform therefore ends its flat top at the edge and puts the centre up to 10 ps early (621.2 ps at tt, for example).

## Checks

| Bench | What it compares |
|---|---|
| `fe_ctle` | front end, CTLE and slicers on transistors with PRBS7 through the channel, against the model bit by bit at the model's centre, with the eye centre of both |
| `lane` | the whole transistor lane against the model's conditional eyes |
| `python -m model.agreement --corner C --run-lane` | the lane transient, clocked at the model's centre and idling at the period's mean, with both centres |
