# Stage 1 range: tails

Attempt on `stage1_linear_range` and `stage1_linear_range_ff_hot`, ctle_dc at the four corners and the five crossings (nine conditions), schematic.

| Change to ctle_stage (both stages) | Worst range over nine conditions |
|---|---|
| none | 210 mV |
| stacked tails, two 120-fin devices in series on each side | 190 mV |
| 240-fin tails from a local mirror at 1.25 µA a fin | 181 mV |
| the same tails with about 100 µA of pmos current into each output | 256 mV, gain at vcm 8 to 12 % lower |
| 400 µA tails with 100 µA of pmos current into each output | 168 mV |
| original tails with 25, 50 or 75 µA of pmos current into each output | 268, 262 and 251 mV |
| resistor tails (design review of the built specification, BR-14) | 190 mV |
| a larger Rs (the same review) | 210 mV |

The driven side's lvt tail loses 12 to 20 % of its current at 0.1 V; ideal 300 µA tails give 324 mV at worst (Crossed corners, Stage 1 range).
