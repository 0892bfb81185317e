# cieq

cieq is the coax receiver lane of an automotive camera deserialiser, on the ASAP7 predictive FinFET kit at 0.7 V. It takes 8 GBd NRZ from about 10 m of single-ended coax with two inline connectors, equalises it with a two-stage CTLE and a loop-unrolled one-tap DFE, and hands 16-bit words at 500 MHz to the SoC. What sets it apart is that it keeps its equalisation tracking in the background while cable and silicon warm by more than 100 °C: an error slicer at the data level watches every bit during video, one sign-sign loop in the logic keeps h1, the data level and the CTLE code on it, and the CTLE's second input is an RC replica of the line's own DC level, so the single-ended line needs no reference from outside. The logic trains the lane on the statistical model at each corner, and the transistor lane runs on the codes it found.

```
 bench driver     coax 10 m,        rx_frontend              ctle_stage x2          slicers + DFE                deser_1to4     rx_ctrl (rtl/)
 50 ohm, 600 mVpp two connectors  pad -+- 30 ohm           inp -> [CML, Rs, Cs] -> +h1 SA, thr+trim DAC -+         d[k] -> 1:4 -> dout[3:0] -> 16-bit words, PRBS7 check
 25 ps edges  --------------->   200f  +- tap -> 1.6 pF -> inn -> [15-unit Cs  ]-+ -h1 SA, thr+trim DAC -+-> dfe_sel                      calibration, adaptation,
                                       +- 20 ohm  replica 1M/2p ^                 + err SA, thr+trim DAC --> dfe_sel -> e[k] -> 1:4 -> eout[3:0] -> training, registers
                                                  mute, precharge                   ^ ck 8 GHz (bench) -> clk_buf -> clk_div /2, /4 -> ck2g
                                  code_reg (±h1 enables, CTLE lines, loaded in the reset phase) <- decoded codes, code_load, precharge, mute <-+
```

## Results

The datasheet (`doc/datasheet.md`) gives pins, registers, operating conditions and every row of the specification at every corner, from the same run as this table.

Transistor figures come from the schematic (pre-layout netlists with wire loads and junction areas), model figures from the statistical model built from that corner's own block runs. Unless a row says otherwise, every figure comes from `signoff run signoff/cieq.toml` as `.ci/run` ran it on a fresh clone of commit d988104, from the bench in the last column. The lane is a transistor simulation of PRBS7 over 132 compared bits a corner and proves no low error rate. Its codes were found by rx_ctrl, trained in Icarus on the model at that corner and temperature, and its clock sits at the model's eye centre.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Source, run |
|---|---|---|---|---|---|---|
| Codes found by the logic: ctle, thr_p, thr_m, thr_e | | 7, −4, 4, 38 | 6, 0, 0, 37 | 5, −5, 5, 64 | 8, −4, 4, 35 | model, lane |
| PRBS7 errors, whole lane | 0 | 0 | 0 | 0 | 0 | schematic, lane |
| Bits compared | at least 127 | 132 | 132 | 132 | 132 | schematic, lane |
| Conditional eye, +h1 slicer input (mV) | at least 40 | 157 | 138 | 212 | 154 | schematic, lane |
| Conditional eye, −h1 slicer input (mV) | at least 40 | 160 | 140 | 212 | 157 | schematic, lane |
| Energy (pJ/bit, clock buffers included) | at most 1.5 at tt | 0.186 | 0.168 | 0.160 | 0.208 | schematic, lane |
| Model against transistors, eye (%) | at most 20 | 2.7 | 2.9 | 4.6 | 1.1 | lane |
| Error stream offset against data (bits); bits on which e fired | 0 | 0; 39 | 0; 38 | 0; 38 | 0; 29 | schematic, lane |
| Error slicer's threshold found from e against the model's theta_e (mV) | at most 5 apart | 86.4 / 83.1 | 81.0 / 79.5 | 106.8 / 105.6 | **99.7 / 81.5** | schematic against model, lane (ff_cold pending) |
| rx_ctrl's PRBS7 checker on the lane's nibbles, disagreements | 0 | 0 | 0 | 0 | 0 | schematic into Icarus, lane |
| Tracking, −40 to 105 °C, against a fresh training at 105 °C (%) | at least 80 | 120.7 | 100.0 | 100.0 | 102.1 | model, model |
| Estimated vertical margin at 1e-12, 105 °C (mV) | at least 10 (stretch) | 90 | 122 | 122 | 86 | model (estimate, 0.8 mV rms noise, 1 ps rms jitter), model |
| Errors over the 19 dB channel at 105 °C, bits counted | 0 (stretch) | 0 / 31936 | 0 / 31936 | 0 / 31936 | 0 / 31936 | model with rx_ctrl's checker, model |
| Model against the front end and CTLE transient, worst bit (mV) | at most 25 | 9.9 | 8.9 | 17.8 | 6.0 | schematic against model, fe_ctle |
| Slicer offset after trim, calibrated and read at the same corner, worst of 60 (mV) | at most 12 | 6.1 | 4.0 | 5.7 | 10.9 | schematic, 20 fixed seeds, slicer |
| Slicer offset before trim, worst (mV) | reported | 58.1 | 52.0 | 46.8 | 64.3 | schematic, slicer |
| CTLE boost at code 15 (dB) | at least 11 | 17.3 | 16.3 | 19.4 | 17.0 | schematic, ctle |
| S11 at the pad, worst 10 MHz to 4 GHz (dB) | at most −12 | −17.8 | −15.3 | −15.3 | −17.7 | schematic, frontend |
| Channel loss at 4 GHz, SPICE view (dB) | 13.0 to 13.5 cold, 16.0 to 16.5 hot | not run at tt | 16.24 | 13.22 | 13.22 | channel |
| Threshold DAC step (mV), slicer behind clk_buf | 1.558 to 2.336 | 2.293 | 2.293 | 1.673 | **2.402** | schematic, dac |
| Threshold DAC worst DNL (LSB) | at most 1 | **4.24** | **3.37** | **1.68** | **5.05** | schematic, dac |
| Threshold DAC monotonic to ±127 | yes | yes | yes | **no** | yes | schematic, dac |
| Slicer threshold shift after 16 ones against 16 zeros, worst of ±127 and codes 41 to 73 (mV) | at most 0.5 | 0.19 | **0.82** | **0.69** | 0.06 | schematic, memory |
| CTLE stage 1 range with gain within 10 % (mV) | at least 300 (out of reach) | 325 | **289** | **252** | 341 | schematic, ctle_dc |
| CTLE stage 1 / stage 2 gain change over the real 102.5 mV swing (%) | at most 10 | 5.0 / 8.3 | 9.7 / **13.7** | 8.0 / 4.8 | 3.5 / 5.4 | schematic, ctle_dc (stage 2 pending) |
| inp and inn against vcm after release of mute, from empty capacitors (mV) | at most 5 | 0.04 | 0.02 | 0.02 | 0.13 | schematic, startup |
| DFE loop margin / master-slave race margin, wire loads doubled (ps) | at least 0 | 74.7 / 20.3 | 49.3 / 28.0 | 59.7 / 26.0 | 90.8 / 14.5 | schematic, dfe_loop |
| code_reg: decisions off both codes, lines wrong, enable lines settled before ck_s (ps), wire = 1 / 2 | 0, 0, at least 10 | | 0, 0, 45.6 / 0, 0, 34.0 | | | schematic, code_step |
| code_reg on the lane's ck_s load: lines wrong, enable margin (ps), first line move after ck_s falls (ps), wire = 1 / 2 | 0, at least 10, at most 20 | | 0, 45.6, 2.0 / 0, 34.0, 3.9 | | | schematic, code_reg |
| Lane errors while code_reg steps h1 15 ↔ 16 and the CTLE 7 ↔ 8, bits compared; slicer input against a static run (mV) | 0 | 0 / 92; 4.36 | 0 / 92; 9.62 | | | schematic, lane (code steps) |
| Logic bench failures over cases, reset test unknown outputs | 0, at least 4 cases, 0 | 0 of 10, 0 | | | | RTL in Icarus against the model, logic and reset |
| rx_ctrl routed: route violations; derate (%) | 0; at least 5 | 0; 5.0 | | | | layout, flow |
| rx_ctrl setup / hold slack, slow and fast Liberty corners (ns) | at least 0 | slow +0.010 / +0.021, fast +0.161 / +0.011 | | | | layout, flow |
| rx_ctrl register clock pins without a clock and endpoints without a constraint, worse corner | 0 | 0 | | | | layout, flow |
| rx_ctrl cells; area (µm², fillers and taps aside) | | 6537; 876.4 | | | | layout, flow |

The wire-load study (`make wire-study`, `doc/wire_loads.md`, run against the code and sign-off run of commit 89b4eaa) reruns every bench at every corner with every wire load doubled. The DFE loop keeps at least 48.8 ps (ss_hot) of loop margin and 14.5 ps (ff_cold) of race margin with doubled wire loads, and with the feedback loads at twice that again it fails first at ss_hot (`dfe_loop`, schematic). The lane with doubled wire loads stays error-free over 156 bits at all four corners, with eyes of 184.5/193.2, 163.6/168.7, 247.2/253.1 and 183.4/191.7 mV. That study found code_reg loading only 1 of 9 code steps at ss_hot and the divider's start check failing there. Both now hold with doubled wire loads as rows of their own (code_step_*_wire2, code_reg_*_wire2, divider_start_wire2), while slicer_memory (1.06 mV at ss_hot) and the DAC's monotonicity at tt and ss_hot still miss there. The study itself was not run again after those fixes. The trimmed slicer offset stays at 4.7 to 9.1 mV. At tt the error slicer fired on no bit at all there, because the dac bench then clocked its slicer with a sharper edge than the lane's, so the error stream's offset could not be placed.

The rows that are not met stand in `signoff/pending` with their figures and reasons. rx_ctrl routes clean through the stock OpenROAD flow with the 5 % derate and now meets setup and hold at both corners, with every register clock pin clocked and every endpoint constrained. The word from the capture goes through a word register before any logic reads it, rx_adapt registers its votes, and the register port is read through a register, so a stepping vote reaches the lane two words later than before and a register read takes one word (`doc/logic.md`). The flow took 1081 s on 4 threads alone (`bash flow/run.sh` on commit bdd2906) and 1957 s inside the sign-off run of 53f0072, against an aim of 8, most of it in detailed routing, and its layout fault reruns it, so `.ci/run` stays over its 30 minutes (ci_time). The dac bench now clocks its slicer through clk_buf beside the other two slicers and drives its enables through the logic's output cell, as the lane does, so the model's thresholds are the lane's: the error slicer sits within 3.2 mV of theta_e at tt, ss_hot and ss_cold, and 18.2 mV over it at ff_cold. With the real clock edge every DAC step rose by about 7 %, so the DAC misses its DNL at every corner, its step at ff_cold (2.402 mV) and its monotonicity at ss_cold. A DAC of unit cells met DNL and monotonicity outside the project but not its step at doubled wire loads, a reference pair beside the input pair and a current DAC with a clocked dump were studied and reviewed, and none of them is in the cells yet (design notes, Slicer and DACs). After 16 ones against 16 zeros the slicer's threshold moves by under 0.1 mV at the trained codes but by 0.82 mV at code 127 at ss_hot and 0.69 mV at −127 at ss_cold (memory bench in the sign-off run of d988104, schematic), carried by the DAC's switched nodes, which slvt resets and a larger equaliser on ip and in only reduce. A precharge of those nodes, tried outside the project, took the shift at ±127 to 0.13 and 0.36 mV at ss_hot and ss_cold and made the DAC monotonic at every corner, and goes in with the DAC's next rework (memory and dac benches on a scratch copy, schematic, design notes). CTLE stage 1 cannot hold its gain within 10 % over ±150 mV at 0.665 V (out of reach, with its three attempts in `doc/attempts/`), so the tap is 30 and 20 Ω and stage 1 stays within 10 % over the real 102.5 mV swing at every corner. Stage 2 still changes its gain by 13.7 % at ss_hot over what stage 1 hands it. The lane is error-free at every corner. Its error and trim enables come through the logic's output cell, and the error stream is placed at every corner.

The lane transient costs 706, 711, 750 and 766 s of CPU at tt, ss_hot, ss_cold and ff_cold in the sign-off run of d988104, against 685, 744, 721 and 800 s in that of db465d0, and its energy is 0.186, 0.168, 0.160 and 0.208 pJ/bit against 0.184, 0.165, 0.159 and 0.205 pJ/bit, with the slicer's slvt resets and equaliser the only cell change between the two runs (schematic, lane, each run with other benches sharing the cores). The model's block runs now take the dac bench's thresholds behind clk_buf, about 195 s of CPU a temperature at tt against 47 s. That whole `.ci/run` took 4292 s and 438 CPU minutes (unit tests 79 s, spec 2926 s, faults 1223 s), against 3990 s and 339 CPU minutes on db465d0. The logic's output cells draw from the logic's own supply, which the energy does not count. `doc/crossings.md` gives every block bench at the crossings of process, supply, temperature and passive spread that no corner holds.

![slicer input around the sampling instants, tt](doc/plots/eye_tt.png) ![training trace, tt](doc/plots/training_tt.png) ![channel loss](doc/plots/channel_loss.png) ![codes and margin over the drift, ss](doc/plots/tracking_ss.png) ![rx_ctrl routed](doc/plots/rx_ctrl_layout.png)

`doc/tracking.md` gives the tracking result: trained at −40 °C and drifted to 105 °C with tracking on, the lane kept 91.0 % of a fresh training's margin at ss and more at tt and ff_cold (model, on the logic before its word and vote registers; the sign-off run of 53f0072 reads 82.4 % at ss, 127.5 mV tracked against 154.8 mV fresh), and the transistor lane at ss_hot on the drifted codes is error-free over 132 bits with eyes of 147.1 and 148.9 mV against 162.8 and 169.3 mV on the fresh codes (`make tracking`, schematic).

## How the lane bench works

`benches/lane.py` is one script for `make lane`, for signoff's `lane` bench and, with `--model-only`, for its `model` bench. At each corner it first simulates the blocks that the model needs at the corner's process and supply, at −40 °C, at 105 °C and at the corner's own temperature: the front end, both CTLE stages and the slicer loads in AC at all 16 codes, the stages' DC transfers, the clock path and the DAC thresholds (`model/blocks.py`). From these the model drives one PRBS7 period through the channel's SPICE view, the pad and a circuit model of each CTLE stage (`model/stateye.py`, described in `doc/model.md`) and writes the bit model's parameter file. rx_ctrl is then trained on that bit model in Icarus (`model/train.py`): at −40 °C, through a drift to 105 °C with tracking on, afresh at 105 °C, and at the corner's own temperature. The statistical figures come from the same parameter set. The `lane` bench needs only the codes at its own temperature, so it simulates the blocks there alone and trains there, which gives the model bench's codes exactly; at 105 °C it keeps the cold blocks and the drift, because the model bench's fresh training there continues from them.

The transient then carries 152 bits of PRBS7 from the 50 Ω driver (600 mVpp launched, 25 ps edges, idling at the period's mean) through the SPICE channel (a vector fit with a 0.5 ns lossless line in place of the 50 ns bulk delay) into the pad, on the codes that rx_ctrl found at the corner's temperature, with the bench clock's ck_s edge placed at the model's eye centre. Nibbles are read at the rising edges of ck2g with q0 the oldest bit and compared with the sent bits over every offset. The same nibbles are replayed into rx_ctrl, whose own PRBS7 checker must agree. The conditional eyes are read at the ck_s rising edges. The error stream's offset against the data is the one at which a single threshold on the slicer input separates e best, with the threshold taken from e itself, because the lane's error slicer can sit apart from the model's theta_e (18.2 mV at ff_cold in the sign-off run of d988104); a tie or a weak winner fails the row.

At tt and ss_hot the bench also runs the lane with code steps beside its own transient, each a single-threaded ngspice. The logic's side of code_reg is driven as rx_ctrl drives it, and code_reg loads h1 15 → 16 with the CTLE 7 → 8 just before the isolated 1 after the longest run of 0s, and back just before the isolated 0 after the longest run of 1s. Its PRBS7 period starts where those bits come at 32 and 80, so it sends 112 bits and compares 92. A static run at the stepped-to codes, beside it, gives the slicer input's deviation after the first step (design review RR-4).

Within one sign-off run the benches share their block runs. The first bench that needs the blocks of a corner at a temperature simulates them while holding a lock, and every other bench of that run reads them, keyed by the decks' contents, the temperature, the wire value and the model's sources (`model/blocks.py`). Runs outside signoff share nothing.

The model's eye centre is held to the front end and CTLE transient with the slicers in reset (`benches/fe_ctle.py`), within 2.0 ps at every corner. The clocked lane's own phase scan reads 5.7 to 7.7 ps earlier than the model's centre (`centre_difference_ps` of the lane bench), because the three StrongARMs' kickback at each clock edge cuts its eye short just after the edge.

## Performance

CPU time of one thread, from the benches' own counts in the sign-off run of `.ci/run` on a fresh clone of commit 53f0072 on this 8-core machine, with every bench sharing the cores. The lane's transient costs 694 to 770 s a corner (152 bits, 1091 transistors at the 2 ps step, most of it BSIM-CMG evaluation), against the plan's 5 minutes, and 527 to 569 s in the run of 9b37f39, when the flow did not share the cores with it. Its own model part costs 113 to 156 s at 25 °C and −40 °C corners and 229 s at ss_hot, where it keeps the drift. At tt and ss_hot the code-step run adds 823 and 804 s, side by side with the lane's own. The model bench costs 75 to 268 s (it reads the blocks that the lane bench simulated), code_step 789 s at ss_hot in two decks side by side, code_reg 215 s, the logic bench 135 s and the front end and CTLE transient 66 to 76 s. The flow took 1957 s of wall time on 4 threads in the spec phase, against 1081 s alone. The lane, code_step and slicer benches stay over the plan's budgets (lane 5 minutes, slicer 5), which `signoff/pending` lists. The whole `.ci/run` took 3293 s (55 minutes) against the aim of 30 minutes, with 325 CPU minutes of user and system time: unit tests 77 s, the spec check 1994 s and the four faults 1157 s, the flow's fault setting that phase. It took 3477 s in CI on commit 2df7432 and 1480 s on 9b37f39, before the flow was in it.

## Commands

    make lane     # installs the Python packages, runs the model, training and transistor lane at tt, writes doc/plots/eye_tt.png
    make test     # unit tests, then `signoff run signoff/cieq.toml` whole, then prints signoff/pending

`make model` runs the model bench alone, `make tracking` the ss_hot lane on the codes that tracking reached after the drift and the drift's plot, `make datasheet RUN=… LABEL=…` the datasheet's row table from a sign-off run, `flow/run.sh` rx_ctrl through the OpenROAD flow, `make wire-study` reruns every bench at wire = 2 against the last sign-off run and writes `doc/wire_loads.md`, `make train` trains rx_ctrl on the committed parameter file of a corner and draws the training trace, `make params` writes those files for the logic bench from block runs of the present cells (about 16 minutes for all four corners), `make crossings` runs the block benches at the crossed corners, `make lane-behavioural` runs the lane on behavioural stand-ins of the blocks, and `make lane-bulk` runs the tt lane with the line's whole bulk delay (design review DR-10). `CORNER=ss_hot` (or any corner) selects the corner. Both main commands create a virtual environment in `.venv` from `requirements.txt` on first use, with cocotb pinned there. They need these tools on the machine, which the project does not install:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with OSDI | every simulation, one thread a run |
| ASAP7 under `$PDK_ROOT` | BSIM-CMG models (`models/osdi/bsimcmg.osdi`, `models/ngspice/7nm_*.pm`) |
| Icarus Verilog 13 | rx_ctrl against the bit model, the reset test and the RTL unit tests (`.ci/run` installs Debian's where it is missing) |
| Yosys with read_slang | the synthesis check of the RTL and the flow's synthesis |
| OpenROAD, the OpenROAD flow scripts under `$FLOW_HOME`, KLayout | rx_ctrl's layout (`flow/`); `$PYTHON_EXE` with the klayout module draws its plot |
| Python 3.11 | the model, the benches' measurements and the tests |

`.ci/run` installs `make` and the Python packages and then runs `make test`.

## Layout

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block; `rx_lane.sp` wires them with their wire loads |
| `rtl/` | rx_ctrl and its modules in SystemVerilog, described in `doc/logic.md` |
| `flow/` | rx_ctrl's flow: `run.sh`, the ORFS configuration, the SDC, the nibble budgets generated from the deser bench, the timing script and the layout plot |
| `benches/` | ngspice decks, the lane and model script (`lane.py`), the DAC, slicer memory, front end plus CTLE, logic and reset benches; `behavioural/` holds stand-ins that closed the first lane |
| `model/` | channel and driver, block runs, the large-signal and statistical model, the bit model and the training runner, the measurements |
| `signoff/` | `cieq.toml`, the locked `cieq.limits.toml` and `pending`, the list of what is not built or not met |
| `doc/` | datasheet, design review, design notes, the logic, the model, tracking, the crossed corners, wire loads, plots |
| `tests/` | unit tests of the model, the measurements and the RTL; the cocotb driver in `tests/logic/`; parameter files and codes in `tests/cases/`; the planted faults (logic, code register, slicer, flow constraints) in `tests/faults/` |
