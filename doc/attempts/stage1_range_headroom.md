# Stage 1 range: headroom at 0.665 V

Attempt on `stage1_linear_range` and `stage1_linear_range_ff_hot`, the driven side of stage 1 at +150 mV on inp (ctle_dc deck, schematic).

| Term | ss_cold | ff, 0.665 V, 105 °C |
|---|---|---|
| load drop | 0.244 V | 0.214 V |
| input device, drain to source | 0.101 V | 0.140 V |
| its source at vcm | 0.194 V | 0.191 V |
| rise of the source at +150 mV | 0.126 V | 0.121 V |
| sum | 0.665 V | 0.666 V |
| gain against its value at vcm | 0.84 | 0.86 |

The gain holds within 10 % only with about 0.15 V on the input device (0.183 V at ff_cold gives 0.925, 0.139 V at tt 0.888), so the stage needs about 0.71 V. A lower source level starves the other side's tail at −150 mV (0.078 V there, gain 1.09 times). The 30 and 20 Ω tap keeps stage 1 within 10 % at its real swing instead (`stage1_gain_at_swing`), and the 300 mV limit stands.
