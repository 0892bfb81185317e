# Crossed corners

The corners of the limits pair slow silicon and the low supply with high R and C, and fast silicon, the high supply and the cold end with low R and C. The specification's ranges (0.7 V ±5 %, −40 to 105 °C, R and C ±15 %) also allow combinations that no corner holds. `benches/crossings.toml` adds five of them as corners, so the block benches can be run there:

| Crossing | Process | vdd (V) | Temperature (°C) | rscale = cscale |
|---|---|---|---|---|
| ff_hot_low | ff | 0.665 | 105 | 0.85 |
| ff_hot_low_highrc | ff | 0.665 | 105 | 1.15 |
| ss_hot_lowrc | ss | 0.665 | 105 | 0.85 |
| ss_cold_lowrc | ss | 0.665 | −40 | 0.85 |
| ff_cold_highrc | ff | 0.735 | −40 | 1.15 |

Slow silicon at −40 °C is ss_cold itself. The channel and the bench driver are bench parts and do not scale, and the lane is not run at the crossings.

The block benches take about 10 minutes on two cores:

    signoff sim benches/crossings.toml frontend frontend_mute frontend_wander ctle ctle_dc dfe_sel deser \
        --corner ff_hot_low,ff_hot_low_highrc,ss_hot_lowrc,ss_cold_lowrc,ff_cold_highrc -j 2

Always give `--corner`. A `signoff run` on this file would take every row without its own corner list, the lane rows included, to all nine corners.

The fast crossing at low supply and 105 °C is also a row of `signoff/cieq.toml` (`stage1_linear_range_ff_hot`, with `at = {vdd = 0.665, temp = 105}` on ff_cold). The passive crossings cannot. signoff refuses `at = {rscale = ...}` on a deck that does not write `{rscale}` itself ("the deck of bench ctle_dc never uses {rscale}"), and every block deck reaches rscale only through its cells. A two-resistor divider cell under a deck without `{rscale}` shows the same refusal, while the corners' own rscale reaches the cell.

## Results

Every figure is from the schematic, from the bench named in the first column. The crossings come from the command above with `startup` added, on commit db465d0 with the 30 and 20 Ω tap, and the four corners from the sign-off run of `.ci/run` on a fresh clone of that commit (startup from `signoff sim` on a88052d, whose deck integrates with gear). A value outside the row's limit is in bold. The stage 1 rows run at every corner of `signoff/cieq.toml`, and the crossings are held to their limits here.

| Bench | Figure | Row limit | tt | ss_hot | ss_cold | ff_cold | ff_hot_low | ff_hot_low_highrc | ss_hot_lowrc | ss_cold_lowrc | ff_cold_highrc |
|---|---|---|---|---|---|---|---|---|---|---|---|
| frontend | s11_db (dB) | at most −12 | −17.8 | −15.3 | −15.3 | −17.7 | −17.7 | −15.3 | −17.7 | −17.7 | −15.2 |
| frontend | hp_corner_hz (kHz) | at most 1000 | 539 | 410 | 412 | 743 | 744 | 408 | 746 | 748 | 408 |
| frontend_mute | mute_residual_mv (mV) | at most 1 | 0.004 | 0.026 | 0.009 | 0.00005 | 0.022 | 0.022 | 0.016 | 0.0003 | 0.005 |
| frontend_wander | wander_mv (mV) | at most 1.92 | 0.87 | 0.73 | 0.71 | 1.04 | 1.06 | 0.69 | 1.08 | 1.05 | 0.71 |
| startup | release_offset_mv (mV) | at most 5 | 0.044 | 0.015 | 0.015 | 0.131 | 0.135 | 0.077 | 0.065 | 0.040 | 0.059 |
| ctle | boost_db (dB) | at least 11 | 17.3 | 16.3 | 19.4 | 17.0 | 14.2 | 18.0 | 12.8 | 15.1 | 21.7 |
| ctle_dc | linear_range_mv (mV) | at least 300 (out of reach) | 325 | **289** | **252** | 341 | **290** | **210** | **275** | **293** | **287** |
| ctle_dc | low and high side (mV) | | −181/+144 | −186/+103 | −121/+131 | −173/+168 | −159/+131 | −113/+97 | −146/+129 | −150/+143 | −136/+151 |
| ctle_dc | gain_error_at_swing_pct, stage 1 (%) | at most 10 | 5.0 | 9.7 | 8.0 | 3.5 | 6.1 | **11.1** | 6.5 | 5.2 | 5.3 |
| ctle_dc | stage2_gain_error_at_swing_pct (%) | at most 10 | 8.3 | **13.7** | 4.8 | 5.4 | **16.3** | **23.9** | 8.9 | 4.4 | 7.2 |
| dfe_sel | errors | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| deser | order_errors, wire = 1 and 2 | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| deser | divider_errors, wire = 1 and 2 | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

The timing figures that no row reads are below. The sign-off run holds dfe_sel at ss_cold and ff_cold only, so tt and ss_hot have no figure here:

| Bench | Figure (ps) | tt | ss_hot | ss_cold | ff_cold | ff_hot_low | ff_hot_low_highrc | ss_hot_lowrc | ss_cold_lowrc | ff_cold_highrc |
|---|---|---|---|---|---|---|---|---|---|---|
| dfe_sel | loop_ps | not run | not run | 37.1 | 21.5 | 27.3 | 30.2 | 37.2 | 33.0 | 23.7 |
| dfe_sel | clk_to_d_ps | not run | not run | 31.6 | 17.4 | 22.2 | 24.9 | 31.6 | 27.6 | 19.5 |
| deser | ck_l_after_ck_s_ps | 1.3 | 2.3 | 2.0 | 0.8 | 0.9 | 1.9 | 0.6 | 0.6 | 1.6 |

Every block works at every crossing, with no bit or edge wrong and every figure printed. Two things move more than at the ordinary corners. The CTLE's gain at 4 GHz at code 15 falls to 10.4 dB at ss_hot_lowrc (15.8 dB at ss_hot), and its boost to 12.8 dB, under the 13 dB that code 15 was sized for (DR-8), because low R and C raise the zero while slow hot silicon has the least gm. The stage 1 range is shortest at ff_hot_low_highrc, 210 mV, where the low supply meets the largest load drop and the lowest vcm. With the 30 and 20 Ω tap stage 1 sees a peak of 102.5 mV, and its gain stays within 10 % over it everywhere except at that crossing (11.1 %). Stage 2 changes its gain by more than 10 % over what stage 1 hands it at ss_hot and at both fast hot crossings, because its input device's gate sits at stage 1's output level (stage2_gain_at_swing in `signoff/pending`).

## Stage 1 range

Stage 1 sees the whole input on inp, so its source sp follows inp at about 0.8 V/V while sn stays put. The two limits come from that:

- Low side: sp falls to 0.08 or 0.09 V at −150 mV. The ASAP7 lvt tail loses 12 to 20 % of its current at 0.1 V against 0.2 V, and that loss on one side only shows up as a rise in differential gain (up to 1.12 times, at ff_cold_highrc).
- High side: sp rises while outn falls, and the input device is left with about 0.1 V at +150 mV at ss_hot, so its gain collapses.

With ideal 300 µA tails in place of the nmos tails, every condition passes (324 mV at worst, at ff_hot_low), although the high side at ss_hot still stops at +115 mV. Adding an ideal 100 µA current into each output gives 338 mV at worst. The tail is therefore what to fix, and the attempts below show that it cannot be fixed from ASAP7 devices at 0.665 V without giving up gain. Each row is the ctle_dc deck at the nine conditions, run by `signoff sim` on a scratch configuration whose library points at the changed cells.

| Change to ctle_stage (both stages) | Worst range over the nine conditions |
|---|---|
| none | 210 mV at ff_hot_low_highrc |
| stacked tails, two 120-fin devices in series on each side | 190 mV at ff_hot_low_highrc (191 mV at ss_hot) |
| 240-fin tails from a local mirror at 1.25 µA a fin | 181 mV at ff_hot_low_highrc |
| the same tails with about 100 µA of pmos current into each output | 256 mV at ss_cold_lowrc, gain at vcm down 8 to 12 % |
| 400 µA tails with 100 µA of pmos current into each output | 168 mV at ff_hot_low_highrc |
| original tails with 25, 50 or 75 µA of pmos current into each output | 268, 262 and 251 mV, gain at vcm down by up to 11 % |

The pmos currents fail for the same reason as the tails: their drain voltage moves with the output, and their current moves with it.

The one change that helps without cost is in lane_bias. Its source level divider (Rvsa) sets vcm, and 15 kΩ in place of 17.5 kΩ lifts vcm by about 17 mV. With that lane_bias the ctle_dc deck gives 329, 293, 320 and 343 mV at tt, ss_hot, ss_cold and ff_cold, and 281 to 366 mV at the crossings (worst at ss_hot_lowrc), while the ctle deck's DC gain and boost move by less than 0.1 dB at every corner. Note that ss_cold sits near a cliff. Its low side is set by the gain rise, which peaks at 1.08 times with 15 kΩ and at 1.105 times with 17.5 kΩ, so that side jumps from −121 to −196 mV over those 17 mV of vcm. Mismatch or a later change to vcm can move it back.
