# Corner spread of the bias reference

The bias reference is a beta multiplier. An NMOS diode and four units of the same size with a source resistor R form a 1:4 mirror, and a PMOS mirror forces equal currents in both branches and copies the current into the output leg that feeds M8 (on SG13G2 also into the cascode leg). The loop settles where the difference between the gate-source voltages of the diode and of the four units equals the drop across R. In weak inversion that difference is n UT ln 4, so the current is n UT ln 4 / R, proportional to absolute temperature over R. At 4 uA the core is nearer moderate inversion (64.7 mV across R on SKY130 and 77.2 mV on SG13G2 at tt, against about 46 mV for n UT ln 4 with n near 1.3), so the current rises a little faster than T and falls a little faster than 1/R.

The table below moves one factor at a time away from tt on the plain core. Temperature and the resistor corner are the two large terms, and the transistor corner and the supply are small. The signoff corners pair 125 C with low R at `fast_hot` and -40 C with high R at slow-cold, so there the two large terms add. That is why the plain core reaches +52.3 % and +72.4 % at `fast_hot` and -30.5 % and -37.5 % at slow-cold.

| Kit | -40 C | 125 C | R low | R high | MOS ff | MOS ss | VDD +10 % | VDD -10 % |
|---|---|---|---|---|---|---|---|---|
| SKY130, `res_high_po` | -17.4 | +24.3 | +23.9 | -15.1 | -2.1 | +2.7 | +2.3 | -2.0 |
| SG13G2, `rppd` | -22.4 | +42.0 | +15.3 | -10.3 | +3.7 | -2.0 | +5.4 | -3.9 |

Deviation of the output current in % against 4 uA, all other settings at tt, 27 C and nominal supply. The plain core itself gives +0.3 % and +1.0 % at tt, because its resistor table now comes from the extracted cell.

The stretch row `corner_spread` asks for the output current within -20 % and +20 % of its 4 uA design value at the four signoff corners and at slow-cold.

| Corner | Process | Temperature | SKY130 supply, R | SG13G2 supply, R |
|---|---|---|---|---|
| tt | tt | 27 C | 1.8 V, typ | 1.2 V, typ |
| slow | ss | 125 C | 1.62 V, high | 1.08 V, wcs |
| fast | ff | -40 C | 1.98 V, low | 1.32 V, bcs |
| fast_hot | ff | 125 C | 1.98 V, low | 1.32 V, bcs |
| slow_cold | ss | -40 C | 1.62 V, high | 1.08 V, wcs |

The Onepair architecture, section The bias reference, calls for three attempts at it, and the design review, finding R23, bars `rhigh` from the reference. We tried the three attempts below on both kits where the kit allows it, each tuned to 4 uA at tt, and left `onepair/blocks/bias.py` as it is.

## Resistors

A resistor that rises with temperature about as fast as T would cancel the PTAT term, which needs close to +3.3e-3 per K. Its own corner spread passes straight into the current, so it must also be small. We measured 20 um of each candidate alone at tt.

| Kit | Resistor | W (um) | -40 C | 125 C | low corner | high corner |
|---|---|---|---|---|---|---|
| SKY130 | `res_high_po` | 0.69 | -2.7 | +5.9 | -14.7 | +13.8 |
| SKY130 | `res_xhigh_po` | 0.69 | -0.0 | -0.1 | -15.0 | +15.0 |
| SKY130 | `res_generic_nd` | 0.42 | -9.2 | +14.6 | -10.0 | +10.0 |
| SG13G2 | `rppd` | 0.5 | -0.9 | +1.9 | -9.9 | +9.9 |
| SG13G2 | `rsil` | 0.5 | -20.6 | +30.7 | -13.1 | +13.1 |

Change in % against 27 C and the typical resistor corner.

Note that ngspice 45 keeps `res_xhigh_po` flat over temperature, although the body of its card declares tc1 = -1.47e-3 - 5e-7 x 2000 = -2.47e-3 per K. Only `rsil` comes near the PTAT slope, and no SKY130 poly resistor does.

## The attempts

Every variant is a `.subckt bias` with the cell's pins, written by `variants.py` from the text of `netlist.bias(Bias(Kit(k), 4))`. A variant either replaces the resistor chain from `nr` to `vss` or adds devices before `.ends`, and keeps the nets `n1`, `p`, `nr` and `su` that the benches reach. One scale multiplies every resistor length in a variant, and the runner finds the scale that gives 4 uA at tt within 0.2 %. Each attempt has one more knob, which we swept, and the point with the smallest worst-corner deviation stands for the attempt.

### 1, resistor mix

A series chain of the core's resistor and a second type, the knob being the second type's share of the resistance at tt. On SKY130 the second type is `res_xhigh_po`, and on SG13G2 it is `rsil`. We did not run `rhigh`, because the review bars it and its negative coefficient moves the current the wrong way.

### 2, PTAT plus VGS/R2

The core runs at a lower current, and a second leg adds a current that falls with temperature. A PMOS copy of a quarter of the core current biases a gate device, and a wide NMOS follower puts that device's VGS across R2. The follower's drain current is mirrored into the output beside the core's own PTAT leg, and on SG13G2 a quarter of it also goes into the cascode leg so that the cascode diode keeps its usual current. R2 is the same type as the core's resistor, and the knob is R2 over R. The second leg has no off state of its own while the core runs, because with the follower off R2 carries nothing, the gate device is off and its drain rises until the follower conducts.

| Device | SKY130 | SG13G2 |
|---|---|---|
| Bias copy, gate on `p` | 1 x `pfet_01v8` W 2 L 2 | 2 x `sg13_lv_pmos` W 1 L 2 |
| Gate device | `nfet_01v8` W 4 L 1 | `sg13_lv_nmos` W 4 L 1 |
| Follower | 2 x `nfet_01v8` W 4 L 1 | 2 x `sg13_lv_nmos` W 4 L 1 |
| R2 | `res_high_po` W 0.69, 439.5 um | `rppd` W 0.5, 178.8 um |
| Mirror diode, to `out`, to `cas` | 2, 2, none, `pfet_01v8_lvt` W 2 L 2 | 4, 4, 1, `sg13_lv_pmos` W 1 L 2 |
| Core resistor | 73.3 um (32.0 um in the plain core) | 71.5 um (37.7 um in the plain core) |
| R2 over R | 6 | 2.5 |
| Share of the output from the VGS/R2 leg at tt | 2.50 of 4.00 uA | 2.15 of 4.00 uA |

On SKY130 the PMOS mirror of the second leg must be `pfet_01v8_lvt`. With the core's `pfet_01v8` the diode's VSG of about 1.2 V leaves nothing for the follower at 1.62 V and -40 C (its drain at 381 mV and its source at 380 mV), and slow-cold falls to -33.1 %. The lvt diode leaves 189 mV on the follower there.

### 3, n+ diffusion resistor

The plain core with `res_generic_nd` (W 0.42 um, 58.9 um) in place of `res_high_po`. We chose it because it has the smallest corner spread of the SKY130 resistors (10 %) and the largest positive coefficient in ngspice (+1.42e-3 per K), and it costs no device. SG13G2's models have no diffusion resistor, and its only positive-coefficient resistor, `rsil`, is already the end point of attempt 1, so attempt 3 was run on SKY130 only.

## Results

Each cell gives `iref_ua` and, in parentheses, `iref_dev_pct` from the ref bench. The last column is the attempt's best figure, the deviation of its worst corner.

### SKY130

| Attempt | tt | slow | fast | fast_hot | slow_cold | Worst (%) |
|---|---|---|---|---|---|---|
| Baseline, plain core | 4.01 (+0.3) | 4.23 (+5.7) | 4.07 (+1.8) | 6.09 (+52.3) | 2.78 (-30.5) | +52.3 |
| 1, 25 % `res_xhigh_po` | 3.99 (-0.1) | 4.27 (+6.6) | 4.04 (+1.0) | 6.23 (+55.9) | 2.73 (-31.9) | +55.9 |
| 2, PTAT plus VGS/R2 | 4.00 (-0.1) | 3.50 (-12.5) | 4.68 (+17.0) | 4.66 (+16.6) | 3.53 (-11.6) | +17.0 |
| 2 with `pfet_01v8` in its mirror | 4.00 (-0.1) | 3.51 (-12.2) | 4.66 (+16.5) | 4.61 (+15.3) | 2.68 (-33.1) | -33.1 |
| 3, `res_generic_nd` | 4.00 (+0.0) | 4.43 (+10.6) | 3.68 (-8.1) | 4.52 (+12.9) | 3.53 (-11.8) | +12.9 |

### SG13G2

| Attempt | tt | slow | fast | fast_hot | slow_cold | Worst (%) |
|---|---|---|---|---|---|---|
| Baseline, plain core | 4.04 (+1.0) | 4.68 (+17.0) | 3.81 (-4.8) | 6.89 (+72.4) | 2.50 (-37.5) | +72.4 |
| 1, all `rsil` | 4.00 (-0.0) | 3.27 (-18.2) | 5.27 (+31.7) | 5.21 (+30.3) | 3.16 (-21.0) | +31.7 |
| 2, PTAT plus VGS/R2 | 4.00 (-0.1) | 3.69 (-7.8) | 4.30 (+7.4) | 4.30 (+7.5) | 3.95 (-1.3) | -7.8 |
| 3 | not run | | | | | |

### Sweeps and factors

The sweeps behind the rows give the worst-corner deviation in % at each point. A share of 0 is the plain core.

| Sweep | Knob values | Worst corner (%) |
|---|---|---|
| 1 on SKY130, share of `res_xhigh_po` | 0, 0.25, 0.5, 0.75, 1 | +52.3, +55.9, +60.3, +64.3, +69.1 |
| 1 on SG13G2, share of `rsil` | 0, 0.25, 0.5, 0.75, 0.9, 1 | +72.4, +58.6, +47.8, +38.7, +33.7, +31.7 |
| 2 on SKY130, R2 over R | 4, 5, 6, 7, 8 | +20.0, +18.3, +17.0, +19.0, +20.6 |
| 2 on SG13G2, R2 over R | 2, 2.25, 2.5, 2.75, 3 | -10.7, -9.2, -7.8, +10.7, +13.5 |

One factor at a time shows what each attempt removed.

| Kit and attempt | -40 C | 125 C | R low | R high | MOS ff | MOS ss | VDD +10 % | VDD -10 % |
|---|---|---|---|---|---|---|---|---|
| SKY130, 1 | -18.4 | +26.5 | +23.4 | -15.7 | -2.0 | +1.7 | +1.9 | -2.4 |
| SKY130, 2 | +0.2 | -0.7 | +18.9 | -13.2 | -3.3 | +3.2 | +1.4 | -1.7 |
| SKY130, 3 | -9.8 | +11.9 | +15.0 | -11.6 | -13.3 | +14.3 | +2.0 | -2.2 |
| SG13G2, 1 | +2.0 | +2.6 | +19.6 | -14.4 | +2.6 | -3.0 | +4.3 | -4.9 |
| SG13G2, 2 | +2.6 | -1.4 | +13.1 | -10.6 | -9.0 | +9.4 | +2.4 | -2.9 |

On SKY130 the mix only dilutes the small positive coefficient of `res_high_po`, so every share is worse than none. That is the simulated figure with `res_xhigh_po` flat. With the card's -2.47e-3 per K the 25 % mix would lose about 5 % more resistance at 125 C and gain about 4.5 % at -40 C, which by the plain core's sensitivity to R (about R to the power -1.3) gives roughly +67 % at `fast_hot` and -36 % at slow-cold. That estimate was calculated and not simulated, and it says the simulated +55.9 % flatters the mix. On SG13G2 `rsil` does cancel the temperature term, but its 13 % corner spread, which the core amplifies to +19.6 % and -14.4 %, is left.

Attempt 2 cancels temperature on both kits and leaves the resistor corner. Its VGS term also falls at ff and rises at ss, and since the signoff corners pair ff with low R and ss with high R, that takes off part of the resistor corner. On SG13G2 the gate device runs deep in weak inversion (VGS 195 mV at tt and 97 mV at `fast_hot`), so that share is large.

Attempt 3 gets its figure the same way, but more so. The kit's ff and ss transistor files also move the active-area CD (`sw_activecd`), which sets the width of the n+ diffusion resistor, so at ff the resistor is higher and the current 13.3 % lower. Paired with low R at `fast` and `fast_hot` the two nearly cancel.

### Crossings and start-up

Two crossings of resistor against transistor corner, which signoff leaves to a study, show how far each result rests on that pairing. Neither is part of the row.

| Kit | Crossing | Baseline | 1 | 2 | 3 |
|---|---|---|---|---|---|
| SKY130 | ss, 1.98 V, 125 C, R low | +60.6 | +62.8 | +24.1 | +49.4 |
| SKY130 | ff, 1.62 V, -40 C, R high | -33.3 | -34.0 | -17.1 | -32.6 |
| SG13G2 | ss, 1.32 V, 125 C, R low | +65.0 | +24.2 | +25.6 | not run |
| SG13G2 | ff, 1.08 V, -40 C, R high | -32.2 | -14.5 | -18.3 | not run |

The startup bench ran at the five corners on the chosen point of each attempt and on the baseline. Every run started (`started` 1), with `t90_us` at most 0.27 us.

| Kit | Attempt | Highest `i_off_pct` | at |
|---|---|---|---|
| SKY130 | baseline, 1, 2, 3 | 0.0005 % or less | `fast_hot` |
| SG13G2 | baseline | 0.389 % | `fast_hot` |
| SG13G2 | 1 | 0.538 % | `fast_hot` |
| SG13G2 | 2 | 0.727 % | `fast_hot` |

On SG13G2 the off-current of the start-up device is the same in every attempt, so its share grows as the output at `fast_hot` falls (6.89 uA in the baseline, 4.30 uA in attempt 2). The ref bench's stand-in for M7 and M7c kept margins of at least 65 mV and 97 mV at every corner with attempt 2 (59 mV and 68 mV in the baseline).

## Cost

| Kit | Attempt | MOS | Resistor | Resistor body (um2) | Supply at tt, highest (uA) | New device types |
|---|---|---|---|---|---|---|
| SKY130 | baseline | 31 | 32.0 um `res_high_po` | 22 | 13.6, 20.7 | |
| SKY130 | 1 | 31 | 23.75 um `res_high_po`, 1.25 um `res_xhigh_po` | 17 | 13.6, 21.2 | `res_xhigh_po` |
| SKY130 | 2 | 39 | 513 um `res_high_po` in 27 segments | 354 | 10.8, 13.4 | `pfet_01v8_lvt` |
| SKY130 | 3 | 31 | 58.9 um `res_generic_nd` | 25 | 13.6, 15.6 | `res_generic_nd` |
| SG13G2 | baseline | 53 | 37.7 um `rppd` | 19 | 14.6, 24.6 | |
| SG13G2 | 1 | 53 | 1364 um `rsil` in 69 segments | 682 | 14.5, 19.4 | `rsil` |
| SG13G2 | 2 | 67 | 250 um `rppd` in 14 segments | 125 | 12.3, 14.9 | |

MOS counts include the dummies of the plain cell, and the new devices of attempt 2 have none yet. The supply current is that of the whole cell with its output leg, from the deck `supply.sp` on the files that the ref bench staged. The resistor body is W times L without heads or spacing. None of `pfet_01v8_lvt`, `res_generic_nd`, `res_xhigh_po` or `rsil` is drawn by the project's primitives today.

## Conclusion

Attempt 2, the PTAT plus VGS/R2 sum, is the best. It is the only attempt that meets the row on both kits, with a worst corner of +17.0 % at `fast` on SKY130 and -7.8 % at `slow` on SG13G2, and it still starts at every corner with `startup_off` at most 0.727 %. It costs 8 more MOS on SKY130 (4 of them `pfet_01v8_lvt`, a device type new to the cell) and 14 on SG13G2, about 16 and 7 times the resistor body, and a second matched mirror to lay out, while the supply current falls (13.4 uA instead of 20.7 uA at its highest on SKY130, 14.9 uA instead of 24.6 uA on SG13G2). The SKY130 figure has little margin, because the 15 % corner of `res_high_po` is what remains. At the two crossings it reaches +24.1 % and +25.6 %, so over the whole specification range the spread is still above 20 %.

Attempt 3 gives the smaller figure on SKY130 (+12.9 %) with no added device, but largely because the kit pairs ff with low R at the signoff corners, and it reaches +49.4 % at a crossing. We would not keep it alone. Attempt 1 does not meet the row on either kit, and on SKY130 it is worse than the plain core.

## Decision

The signed-off cell keeps the plain core. Attempt 2 meets the row at schematic level, but on SKY130 it needs `pfet_01v8_lvt`, which the kit layer of the library does not draw yet, it needs 7 to 16 times the resistor, the mismatch of its gate device is not studied, and at the crossings above it still misses 20 %. Keeping it means a new layout and a new sign-off of both cells, which we leave to a later change made with the op-amp's sizing in view. The pending list carries the row with attempt 2's figures as the best reached.

## What was run and what was not

Everything here is schematic level in ngspice. We ran the ref bench and the supply deck at the five corners for every sweep point. For the chosen point of each attempt and for the baseline we also ran the ref bench at the two crossings and with one factor at a time, and the startup bench at the five corners. The row `2 with pfet_01v8 in its mirror` had only the ref bench and the supply deck.

We did not run layout, extraction or LVS of any attempt, mismatch or Monte Carlo samples (the VGS/R2 leg on SG13G2 is likely sensitive to the gate device's threshold offset, since its VGS is only 97 mV at `fast_hot`), the op-amp's own benches with a variant, the fault `startup_removed` on a variant, crossings other than the two above, attempt 2 with `res_generic_nd`, a different inversion level of the core, or a trimmed ratio.

This run's baseline differs a little from the figures in the design review, finding R23 (+48 % and -30 % on SKY130, +67 % and -37 % on SG13G2), and the comparisons here are all against the baseline of the same run.

## Run

The tables come from one run of the runner in `doc/studies/bias_spread/` at commit cfe3bc9, with ngspice 45 and `PDK_ROOT` set, from the repository root. The runner and this document were not committed at that point, and no tracked file differed from the commit.

```
PYTHONPATH=. .venv/bin/python doc/studies/bias_spread/study.py
```

The cell and its benches moved while this study was made, so the runner copies the bias benches into `build/bias_spread/benches` at its start, reads the plain schematics once, and records the first 12 digits of their sha256. A run at commit a2989e4 gave the same tables.

| File | sha256, first 12 digits |
|---|---|
| `benches/bias_bench.py` | 816ccf94991f |
| `benches/ref.sp` | c3aa5020bcad |
| `benches/startup.sp` | b1d488f92005 |
| `benches/bias_load_sky130.sp` | fb2751328dc9 |
| `benches/bias_load_sg13g2.sp` | 6399c93cd4e9 |
| plain schematic, SKY130 | 855a5c6f2ebc |
| plain schematic, SG13G2 | f8dc8b8d1902 |

The runner keeps at most three ngspice runs going at once, one thread each, every run in its own folder under `build/bias_spread/`, and took about 4 minutes. It writes `build/bias_spread/tables.md` and `build/bias_spread/results.json`, from which the tables above are taken and rounded.
