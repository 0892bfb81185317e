# cieq

cieq is the coax receiver lane of an automotive camera deserialiser, on the ASAP7 predictive FinFET kit at 0.7 V. It takes 8 GBd NRZ from about 10 m of single-ended coax with two inline connectors, equalises it with a two-stage CTLE and a loop-unrolled one-tap DFE, and hands 16-bit words at 500 MHz to the SoC. What sets it apart is that it keeps its equalisation tracking in the background while cable and silicon warm by more than 100 °C: an error slicer at the data level watches every bit during video, one sign-sign loop in the logic keeps h1, the data level and the CTLE code on it, and the CTLE's second input is an RC replica of the line's own DC level, so the single-ended line needs no reference from outside. The logic trains the lane on the statistical model at each corner, and the transistor lane runs on the codes it found.

```
 bench driver     coax 10 m,        rx_frontend              ctle_stage x2          slicers + DFE                deser_1to4     rx_ctrl (rtl/)
 50 ohm, 600 mVpp two connectors  pad -+- 25 ohm           inp -> [CML, Rs, Cs] -> +h1 SA, thr+trim DAC -+         d[k] -> 1:4 -> dout[3:0] -> 16-bit words, PRBS7 check
 25 ps edges  --------------->   200f  +- tap -> 1.6 pF -> inn -> [4-bit Cs bank]-+ -h1 SA, thr+trim DAC -+-> dfe_sel                      calibration, adaptation,
                                       +- 25 ohm  replica 1M/2p ^                 + err SA, thr+trim DAC --> dfe_sel -> e[k] -> 1:4 -> eout[3:0] -> training, registers
                                                  mute switches                     ^ ck 8 GHz (bench) -> clk_buf -> clk_div /2, /4 -> ck2g
                                                       codes (ctle, thr_p, thr_m, thr_e, trims, sel_mode, mute) <------------------------------+
```

## Results

Transistor figures come from the schematic (pre-layout netlists with wire loads and junction areas), model figures from the statistical model built from that corner's own block runs. Every figure comes from `signoff run signoff/cieq.toml` as `.ci/run` ran it on a fresh clone, from the bench in the last column. The lane is a transistor simulation of PRBS7 over 156 compared bits a corner and proves no low error rate. Its codes were found by rx_ctrl, trained in Icarus on the model at that corner and temperature, and its clock sits at the model's eye centre.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Source, run |
|---|---|---|---|---|---|---|
| Codes found by the logic: ctle, thr_p, thr_m, thr_e | | 7, −2, 2, 56 | 6, 1, −1, 57 | 5, −5, 5, 91 | 9, −5, 5, 53 | model, lane |
| Trims found by the logic: p, m, e | | 1, 1, 1 | 1, 1, −1 | −1, 1, −1 | 1, 1, 1 | model, lane |
| PRBS7 errors, whole lane | 0 | 0 | 0 | 0 | 0 | schematic, lane |
| Bits compared | at least 127 | 156 | 156 | 156 | 156 | schematic, lane |
| Conditional eye, +h1 slicer input (mV) | at least 40 | 185 | 163 | 249 | 197 | schematic, lane |
| Conditional eye, −h1 slicer input (mV) | at least 40 | 194 | 170 | 255 | 204 | schematic, lane |
| Energy (pJ/bit, clock buffers included) | at most 1.5 at tt | 0.178 | 0.161 | 0.155 | 0.200 | schematic, lane |
| Model eyes, +h1 / −h1 (mV) | | 179 / 189 | 157 / 164 | 233 / 246 | 195 / 202 | model, lane |
| Model against transistors, eye (%) | at most 20 | 3.4 | 3.8 | 6.3 | 1.2 | lane |
| Error stream offset against data (bits) | 0 | 0 | 0 | 0 | 0 | schematic, lane |
| rx_ctrl's PRBS7 checker on the lane's nibbles, errors over bits | agrees with the bench | 0 / 112 | 0 / 112 | 0 / 112 | 0 / 112 | schematic into Icarus, lane |
| Tracking, −40 to 105 °C, against a fresh training at 105 °C (%) | at least 80 | 103.2 | 94.1 | 94.1 | 104.3 | model, model |
| Estimated vertical margin at 1e-12, 105 °C (mV) | at least 10 (stretch) | 120 | 137 | 137 | 98 | model (estimate, 0.8 mV rms noise, 1 ps rms jitter), model |
| Errors over the 19 dB channel at 105 °C, bits counted | 0 (stretch) | 0 / 31952 | 0 / 31952 | 0 / 31952 | 0 / 31952 | model with rx_ctrl's checker, model |
| Model against the front end and CTLE transient, worst bit (mV) | at most 25 | 13.4 | 12.2 | 18.6 | 8.6 | schematic against model, fe_ctle |
| Eye centre, model against that transient (ps) | at most 5 | 0.0 | 2.0 | 2.0 | 2.0 | schematic against model, fe_ctle |
| CTLE boost at code 15 (dB) | at least 11 | 17.3 | 16.3 | 19.4 | 17.0 | schematic, ctle |
| S11 at the pad, worst 10 MHz to 4 GHz (dB) | at most −12 | −17.7 | −15.2 | −15.2 | −17.7 | schematic, frontend |
| Channel loss at 4 GHz, SPICE view (dB) | 13.0 to 13.5 cold, 16.0 to 16.5 hot | 14.58 | 16.23 | 13.22 | 13.22 | channel |
| Threshold DAC step (mV) | 1.558 to 2.336 | 1.947 | 2.001 | 1.451 | 1.952 | schematic, dac |
| Threshold DAC worst DNL (LSB) | at most 1 | 4.38 | 3.25 | 1.61 | 4.38 | schematic, dac |
| Threshold DAC monotonic to ±127 | yes | yes | yes | no | yes | schematic, dac |
| CTLE stage 1 range with gain within 10 % (mV) | at least 300 | 325 | 289 | 252 | 341 | schematic, ctle_dc |
| High-pass corner of the front end (kHz) | at most 1000 | 539 | 410 | 412 | 743 | schematic, frontend |
| Baseline wander on inp − inn (mV) | at most 2.4 | 1.10 | 0.91 | 0.88 | 1.34 | schematic, frontend_wander |
| Logic bench failures over cases, reset test unknown outputs | 0, at least 4 cases, 0 | 0 of 9, 0 | | | | RTL in Icarus against the model, logic and reset |

The tracking figure reads the same at ss_hot and ss_cold, because both run ss at 0.665 V from −40 to 105 °C. It read 78.9 % there with a drift over 12000 words, because the CTLE code, stepping at its track shift, lagged one code behind. The drift now runs over 40000 words (80 µs), still about a million times faster than a cable warming over minutes. The rows that are not met, and every part not built yet (the slicer mismatch run, the code registers and precharge, the wire-load study, the flow, two circuit faults and the datasheet), stand in `signoff/pending` with their figures and reasons. The DAC misses its DNL at every corner and its step and monotonicity at ss_cold, and CTLE stage 1 misses its input range at ss_hot and ss_cold. The lane is error-free at every corner on those DAC and CTLE figures. `doc/crossings.md` gives every block bench at the crossings of process, supply, temperature and passive spread that no corner holds.

![slicer input around the sampling instants, tt](doc/plots/eye_tt.png) ![training trace, tt](doc/plots/training_tt.png) ![channel loss](doc/plots/channel_loss.png)

## How the lane bench works

`benches/lane.py` is one script for `make lane`, for signoff's `lane` bench and, with `--model-only`, for its `model` bench. At each corner it first simulates the blocks that the model needs at the corner's process and supply, at −40 °C, at 105 °C and at the corner's own temperature: the front end, both CTLE stages and the slicer loads in AC at all 16 codes, the stages' DC transfers, the clock path and the DAC thresholds (`model/blocks.py`). From these the model drives one PRBS7 period through the channel's SPICE view, the pad and a circuit model of each CTLE stage (`model/stateye.py`, described in `doc/model.md`) and writes the bit model's parameter file. rx_ctrl is then trained on that bit model in Icarus (`model/train.py`): at −40 °C, through a drift to 105 °C with tracking on, afresh at 105 °C, and at the corner's own temperature. The statistical figures come from the same parameter set.

The transient then carries 176 bits of PRBS7 from the 50 Ω driver (600 mVpp launched, 25 ps edges, idling at the period's mean) through the SPICE channel (a vector fit with a 0.5 ns lossless line in place of the 50 ns bulk delay) into the pad, on the codes that rx_ctrl found at the corner's temperature, with the bench clock's ck_s edge placed at the model's eye centre. Nibbles are read at the rising edges of ck2g with q0 the oldest bit and compared with the sent bits over every offset. The same nibbles are replayed into rx_ctrl, whose own PRBS7 checker must agree. The conditional eyes are read at the ck_s rising edges, and the error stream is checked against the error slicer's threshold for the same bit.

The model's eye centre is held to the front end and CTLE transient with the slicers in reset (`benches/fe_ctle.py`), within 2.0 ps at every corner. The clocked lane's own phase scan reads 5.7 to 7.7 ps earlier than the model's centre (`centre_difference_ps` of the lane bench), because the three StrongARMs' kickback at each clock edge cuts its eye short just after the edge.

## Performance

CPU time of one thread, from the benches' own counts in the sign-off run of `.ci/run` on this 8-core machine, with every bench sharing the cores. The model bench costs 284 to 307 s a corner at ss_hot, ss_cold and ff_cold and 419 s at tt, which simulates the blocks at a third temperature, against the plan's 4 minutes; most of it is the DAC search (about 130 s a temperature on an idle machine). The lane's transistor transient costs 364 to 397 s a corner against the plan's 5 minutes. The first lane's transient took about 20 minutes at tt. The DAC rework removed 102 devices, and it now takes 311 s at tt when run alone (`make lane`). The logic bench takes 45 s against its 2 minutes. The whole of `.ci/run` took 16 to 17 minutes over two runs, of which the spec check took 873 to 920 s and the logic fault 36 to 37 s.

## Commands

    make lane     # installs the Python packages, runs the model, training and transistor lane at tt, writes doc/plots/eye_tt.png
    make test     # unit tests, then `signoff run signoff/cieq.toml` whole, then prints signoff/pending

`make model` runs the model bench alone, `make train` trains rx_ctrl on the committed parameter file of a corner and draws the training trace, `make crossings` runs the block benches at the crossed corners, `make lane-behavioural` runs the lane on behavioural stand-ins of the blocks, and `make lane-bulk` runs the tt lane with the line's whole bulk delay (design review DR-10). `CORNER=ss_hot` (or any corner) selects the corner. Both main commands create a virtual environment in `.venv` from `requirements.txt` on first use, with cocotb pinned there. They need these tools on the machine, which the project does not install:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with OSDI | every simulation, one thread a run |
| ASAP7 under `$PDK_ROOT` | BSIM-CMG models (`models/osdi/bsimcmg.osdi`, `models/ngspice/7nm_*.pm`) |
| Icarus Verilog 13 | rx_ctrl against the bit model, the reset test and the RTL unit tests (`.ci/run` installs Debian's where it is missing) |
| Yosys with read_slang | the synthesis check of the RTL |
| Python 3.11 | the model, the benches' measurements and the tests |

`.ci/run` installs `make` and the Python packages and then runs `make test`.

## Layout

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block; `rx_lane.sp` wires them with their wire loads |
| `rtl/` | rx_ctrl and its modules in SystemVerilog, described in `doc/logic.md` |
| `benches/` | ngspice decks, the lane and model script (`lane.py`), the DAC, front end plus CTLE, logic and reset benches; `behavioural/` holds stand-ins that closed the first lane |
| `model/` | channel and driver, block runs, the large-signal and statistical model, the bit model and the training runner, the measurements |
| `signoff/` | `cieq.toml`, the locked `cieq.limits.toml` and `pending`, the list of what is not built or not met |
| `doc/` | design review, design notes, the logic, the model, the crossed corners, plots |
| `tests/` | unit tests of the model, the measurements and the RTL; the cocotb driver in `tests/logic/`; parameter files and codes in `tests/cases/`; the logic fault in `tests/faults/` |
