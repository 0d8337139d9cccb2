# Offset of the op-amp under mismatch

The offset bench holds the op-amp as a unity-gain follower with its input at VDD/2 and a 2 pF load, and prints `vos_mv`, the output minus the input in mV. That is the source in series with inp that an ideal op-amp would need to give the same output, so a positive figure means the output sits above the input. The locked row `offset` bounds the signed figure from -6 mV to 6 mV (the design review, R14). signoff judges the mean minus and plus three standard deviations over 40 mismatch samples at tt, and both must stay inside the limits. The budget of the Onepair architecture (section The op-amp) keeps a 20 % margin on that sum, so the sizing aims for 4.8 mV.

Both kits were run at their base points on the schematic, with 300 samples for the estimate and with the row's own 40 samples. The layout is not drawn yet, so no extracted netlist was run.

## Results

| Kit | Samples | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Least sample | Greatest sample | Row (-6 to 6 mV) |
|---|---|---|---|---|---|---|---|---|
| SKY130 | 300 | 1.629 | 1.039 | -1.487 | 4.746 | -0.827 | 4.870 | met |
| SKY130 | 40 | 1.504 | 1.209 | -2.123 | 5.131 | -0.762 | 4.152 | met |
| SG13G2 | 300 | 0.563 | 0.554 | -1.099 | 2.226 | -1.130 | 2.263 | met |
| SG13G2 | 40 | 0.585 | 0.604 | -1.228 | 2.398 | -0.737 | 2.032 | met |

All values are in mV. Sample N is drawn with seed N, so the 40-sample runs hold the first 40 samples of the 300.

The statistics were computed from the samples themselves. Each sample's run folder under `build/signoff/RUN/spec/offset/tt_sample_N/` keeps the bench's printed line `vos_mv = ...` in `command.log`, and the 300 or 40 values were read from there. The mean is the plain average and sigma is the sample standard deviation with N - 1 in the denominator (Python's `statistics.mean` and `statistics.stdev`). Mean minus and plus three sigma computed this way agree with the two values of signoff's `spec/values.csv` to every printed digit, which also shows that signoff takes the N - 1 form.

## Outcome

The row is met on both kits. On SKY130 the 300-sample estimate of the upper end is 4.75 mV, just inside the 4.8 mV budget, and the row's 40 samples read 5.13 mV, inside the row and over the budget. The 300 samples split into seven disjoint sets of 40 (samples 1 to 40, 41 to 80 and so on up to 280), and their upper ends range from 4.05 to 5.13 mV. The first set, which is the one that the row judges, is the highest of the seven. That is the scatter that the design review warns about (R11), so a SKY130 point with a true 4.75 mV can read up to about 5.1 mV in the row.

Much of the SKY130 figure is systematic. Without mismatch the follower reads 1.433 mV on SKY130 and 0.551 mV on SG13G2 (the operating point of the offset test and of the CMRR test's deck), close to the sample means. On SKY130 the driver's current density does not match the load's, so stage1 sits at 0.759 V while the mirror node is at 0.570 V. The SG13G2 base point already sized M6 for matched density, and its mean is a third of SKY130's. Removing the SKY130 systematic term would bring the upper end to about 3.3 mV.

The sizing's offset equation could not be compared with these runs, as R11 of the design review asks, because the sizing search is not built yet (pending item `onepair:sizing:sky130`).

## Supply and common-mode rejection

The same study ran the PSRR and CMRR benches at the four CI corners on the schematic. The PSRR bench puts a small AC signal on VDD of the follower and reads the supply over the output at exactly 10 kHz. The CMRR bench biases the op-amp through its own loop with 1 GH from out to inn and 1 F from inn to an AC source, and runs AC twice at 10 Hz, once with the source on inn alone and once with the same source on inp too. What is left of the differential input in the second run is taken out with the first run's gain before the common-mode gain is formed.

| Figure | tt | slow | fast | fast_hot | Row |
|---|---|---|---|---|---|
| SKY130 PSRR at 10 kHz (dB) | 55.22 | 49.40 | 60.57 | 57.73 | at least 50 |
| SG13G2 PSRR at 10 kHz (dB) | 63.77 | 53.42 | 66.54 | 61.46 | at least 50 |
| SKY130 CMRR at 10 Hz (dB) | 56.43 | 50.47 | 61.56 | 58.83 | at least 70, stretch |
| SG13G2 CMRR at 10 Hz (dB) | 54.04 | 46.27 | 56.87 | 50.73 | at least 70, stretch |

The SKY130 base point misses the binding PSRR row at slow with 49.40 dB, and the architecture's aim of 52 dB at every corner is missed at slow on SKY130 only. Both kits miss the CMRR stretch row at every corner.

The CMRR is set by the input pair, not the tail. A scratch copy of the bench with M5's four fingers replaced by an ideal 16.6 uA source still read 56.40 dB on SKY130 at tt. M1's drain sits on the mirror node at 0.570 V and M2's on stage1 at 0.759 V, so their output conductances differ (0.349 and 0.276 uS per finger), and a common-mode step that moves the tail changes their currents by different amounts. That difference over the pair's gm (4 fingers of 42.1 uS) gives 55.2 dB. Matching the driver's current density to the load's would pull stage1 down to the mirror node and help the offset as well.

The benches were checked against second simulations in the rejection test, at tt.

| Check | Bench | Second simulation |
|---|---|---|
| SKY130 PSRR, clean | 55.22 dB | 55.22 dB from a 5 mV, 10 kHz ripple on VDD (peak to peak of four whole periods after two of settling) |
| SKY130 PSRR, 5 pF from stage1 to vss | 50.52 dB | 50.51 dB |
| SKY130 PSRR, 1 pF from vdd to stage1 | 55.22 dB | 55.22 dB |
| SKY130 CMRR, one M4 finger 5 % wider | 56.36 dB | 55.00 dB from the offset's shift between VDD/2 and VDD/2 + 50 mV |
| SG13G2 CMRR, one M4 finger 5 % wider | 54.82 dB | 54.67 dB |

The copy made worse with 1 pF from vdd to stage1 reads no lower, in the bench or in the transient. The loop holds the output still, so stage1 follows vdd at 10 kHz and the capacitor carries almost no current. The same holds for 1 pF from vdd to out (55.22 dB). Both stay in the test as listed misses, and the copy with 5 pF from stage1 to vss, which the pair has to charge, shows the bench reading lower when the ripple at the output grows.

In the follower the output also misses the input by the loop's own gain error, which for SG13G2's 67 dB is a quarter of the common-mode shift. The operating-point deck therefore measures that error with a -50 mV step in series with inn, which moves the output as far as the common-mode step does, and takes it out before the shift is compared. On SKY130 the remaining 1.4 dB comes from the offset's curvature with the common mode, which grows from 1.09 to 1.96 uV per mV between VDD/2 - 50 mV and VDD/2 + 50 mV, so the 50 mV step reads more shift than the slope at VDD/2 that the AC bench sees.

## Runs

Every run used ngspice 45 from the root of a clone with `make all` run first and `OMP_NUM_THREADS=1` set. The offset runs were made at commit 83b0ffb, with one core each.

```
signoff sim signoff/opamp_sky130.toml offset --schematic --samples 300 -j 1 --out build/signoff/offset_sky130_300
signoff sim signoff/opamp_sky130.toml offset --schematic --samples 40 -j 1 --out build/signoff/offset_sky130_40
signoff sim signoff/opamp_sg13g2.toml offset --schematic --samples 300 -j 1 --out build/signoff/offset_sg13g2_300
signoff sim signoff/opamp_sg13g2.toml offset --schematic --samples 40 -j 1 --out build/signoff/offset_sg13g2_40
```

The statistics were computed with this, for each run folder:

```
python3 -c 'import glob, re, statistics as s
v = [float(re.search(r"^vos_mv = (\S+)$", open(f).read(), re.M).group(1))
     for f in glob.glob("build/signoff/offset_sky130_300/spec/offset/tt_sample_*/command.log")]
print(len(v), s.mean(v), s.stdev(v), min(v), max(v))'
```

The corner figures of PSRR and CMRR come from runs at commit 5852e22.

```
signoff sim signoff/opamp_sky130.toml psrr cmrr --schematic -j 2 --out build/signoff/rejection_sky130
signoff sim signoff/opamp_sg13g2.toml psrr cmrr --schematic -j 2 --out build/signoff/rejection_sg13g2
```

The table of checks and the offsets without mismatch were printed at commit e5e3dc7 by

```
.venv/bin/python -m pytest -q -s tests/test_opamp_offset.py tests/test_opamp_rejection.py
```

The node voltages, the pair's conductances, the curvature of the offset (a DC sweep of the follower's input from VDD/2 - 50 mV to VDD/2 + 50 mV in 5 mV steps) and the ideal-tail copy were read at tt from scratch decks on `build/opamp.spice` of the same tree, which are not kept.
