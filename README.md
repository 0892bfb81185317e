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

RESULTS_TABLE

## Commands

    make lane     # installs the Python packages, runs the lane at tt and writes doc/plots/eye_tt.png
    make test     # unit tests, then `signoff run signoff/cieq.toml` whole, then prints signoff/pending

Both create a virtual environment in `.venv` from `requirements.txt` on first use. They need these tools on the machine, which the project does not install:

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
