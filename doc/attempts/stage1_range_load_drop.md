# Stage 1 range: load drop and input common mode

Attempt on `stage1_linear_range` and `stage1_linear_range_ff_hot` (300 mV with the gain within 10 %), ctle_dc, schematic.

| Change | Range at ss_cold |
|---|---|
| 0.19 V load drop | ±84 mV |
| 0.16 V load drop, vcm that tracks the slicer threshold | −121/+131 mV |
| 0.13 V load drop | ±132 mV |

A smaller load drop lowers the stage's gain, and it still missed 300 mV at ss_cold (design notes, CTLE).
