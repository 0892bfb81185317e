# cieq

cieq is the coax receiver lane of an automotive camera deserialiser, on the ASAP7 predictive FinFET kit at 0.7 V. It takes 8 GBd NRZ from about 10 m of single-ended coax with two inline connectors, equalises it with a two-stage CTLE and a loop-unrolled one-tap DFE, and hands 4-bit nibbles at 2 GHz to the SoC logic. What sets it apart is that it keeps its equalisation tracking in the background while cable and silicon warm by more than 100 °C: an error slicer at the data level watches every bit during video, and the CTLE's second input is an RC replica of the line's own DC level, so the single-ended line needs no reference from outside. Both are in this first lane.

```
 bench driver     coax 10 m,        rx_frontend              ctle_stage x2          slicers + DFE                deser_1to4
 50 ohm, 600 mVpp two connectors  pad -+- 25 ohm           inp -> [CML, Rs, Cs] -> +h1 SA, thr+trim DAC -+         d[k] -> 1:4 -> dout[3:0]
 25 ps edges  --------------->   200f  +- tap -> 1.6 pF -> inn -> [4-bit Cs bank]-+ -h1 SA, thr+trim DAC -+-> dfe_sel
                                       +- 25 ohm  replica 1M/2p ^                 + err SA, thr+trim DAC --> dfe_sel -> e[k] -> 1:4 -> eout[3:0]
                                                  mute switches                     ^ ck 8 GHz (bench) -> clk_buf -> clk_div /2, /4 -> ck2g
```

## Results

All figures come from the schematic (pre-layout netlists with wire loads and junction areas), from `signoff run signoff/cieq.toml` unless the run column says otherwise. The lane is a transistor simulation of PRBS7 over 156 compared bits a corner; it proves no low error rate. Its codes are static and were picked from the tt small-signal pulse response (`model/codes_tt.toml`), not yet found by the logic.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Run |
|---|---|---|---|---|---|---|
| PRBS7 errors, whole lane | 0 | 0 | 0 | 0 | 0 | lane bench |
| Bits compared | at least 127 | 156 | 156 | 156 | 156 | lane bench |
| Conditional eye, +h1 slicer input (mV) | at least 40 | 200 | 181 | 284 | 182 | lane bench |
| Conditional eye, −h1 slicer input (mV) | at least 40 | 210 | 199 | 254 | 186 | lane bench |
| Energy (pJ/bit, clock buffers included) | at most 1.5 at tt | 0.164 | 0.146 | 0.141 | 0.184 | lane bench |
| Model against transistors, eye (%) | at most 20 | 22.2 | 25.1 | 58.2 | 13.5 | lane bench (model: small-signal pattern response) |
| Error stream offset against data (bits) | 0 | 0 | −4 | 0 | 0 | lane bench |
| CTLE boost at code 15 (dB) | at least 11 | 17.3 | 16.3 | 19.4 | 17.0 | ctle |
| S11 at the pad, worst 10 MHz to 4 GHz (dB) | at most −12 | −17.7 | −15.2 | −15.2 | −17.7 | frontend |
| High-pass corner of the front end (kHz) | at most 1000 | 539 | 410 | 412 | 743 | frontend |
| Baseline wander on inp − inn (mV) | at most 2.4 | 1.10 | 0.91 | 0.88 | 1.34 | frontend_wander |
| Residual at the CTLE input in mute, live PRBS7 (mV) | at most 1 | 0.007 | 0.037 | 0.016 | 0.0001 | frontend_mute |
| CTLE stage 1 range with gain within 10 % (mV) | at least 300 | | | 252 | 341 | ctle_dc |
| Channel loss at 4 GHz, SPICE view (dB) | 13.0 to 13.5 cold, 16.0 to 16.5 hot | 14.58 | 16.24 | 13.22 | 13.22 | channel bench (refused by signoff, see pending) |
| dfe_sel wrong decisions, qp ≠ qm | 0 | | | 0 | 0 | dfe_sel |
| Nibble order errors, divider errors | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | deser |

Rows that are not met, and every part not built yet (the logic, the statistical model, the slicer mismatch bench, the faults, the flow), stand in `signoff/pending` with their figures and reasons. The lane meets its error, eye and energy rows at every corner. It misses the model agreement, because the model is still the small-signal pattern response, and its tt run takes about 20 minutes of one core (wall time of `make lane` on a shared 8-core machine) against a budget of 6. In CI the whole `signoff run` took 16 minutes and all of `.ci/run` about 18 minutes on 8 cores.

## How the lane bench works

`benches/lane.py` is one script for `make lane` and for signoff's `lane` bench. At each corner it first runs the whole lane in an AC sweep at the harmonics of the 127-bit PRBS7 period, with the clock held low. The product of that transfer and the driver's spectrum is the exact periodic response at the slicer inputs (the model's first piece, `model/pulse.py`), and its conditional-eye centre sets the bench clock's phase, less the clock path delay measured in a short transient of the same lane. The transient then carries 176 bits of PRBS7 from the 50 Ω driver (600 mVpp launched, 25 ps edges) through the SPICE channel (a vector fit with a 0.5 ns lossless line in place of the 50 ns bulk delay) into the pad. Nibbles are read at the rising edges of ck2g with q0 the oldest bit and compared with the sent bits over every offset. The conditional eyes are read at the ck_s rising edges, and the error stream is checked against the error slicer's threshold for the same bit.

![slicer input around the sampling instants, tt](doc/plots/eye_tt.png) ![channel loss](doc/plots/channel_loss.png)

## Commands

    make lane     # installs the Python packages, runs the lane at tt and writes doc/plots/eye_tt.png
    make test     # unit tests, then `signoff run signoff/cieq.toml` whole, then prints signoff/pending

`make lane-behavioural` runs the same bench on behavioural stand-ins of the blocks, and `make lane-bulk` runs the tt lane with the line's whole bulk delay (design review DR-10). `make codes` picks the codes again. Both main commands create a virtual environment in `.venv` from `requirements.txt` on first use. They need these tools on the machine, which the project does not install:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with OSDI | every simulation, one thread a run |
| ASAP7 under `$PDK_ROOT` | BSIM-CMG models (`models/osdi/bsimcmg.osdi`, `models/ngspice/7nm_*.pm`) |
| Python 3.11 | the model, the benches' measurements and the tests |

`.ci/run` installs `make` and the Python packages and then runs `make test`.

## Layout

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block; `rx_lane.sp` wires them with their wire loads |
| `benches/` | ngspice decks and the lane bench (`lane.py`); `behavioural/` holds stand-ins that close the lane before the transistors (`make lane-behavioural`) |
| `model/` | channel and driver, the pattern-response model, the code picker, the measurements |
| `signoff/` | `cieq.toml`, the locked `cieq.limits.toml` and `pending`, the list of what is not built or not met |
| `doc/` | design review, design notes, plots |
| `tests/` | unit tests of the model and the measurements |
