# Offset of the op-amp under mismatch

The offset bench holds the op-amp as a unity-gain follower with its input at VDD/2 and a 2 pF load, and prints `vos_mv`, the output minus the input in mV. That is the source in series with inp that an ideal op-amp would need to give the same output, so a positive figure means the output sits above the input. The locked row `offset` bounds the signed figure from -6 mV to 6 mV (the design review, R14). signoff judges the mean minus and plus three standard deviations over 40 mismatch samples at tt, and both must stay inside the limits. The budget of the Onepair architecture (section The op-amp) keeps a 20 % margin on that sum, so the sizing aims for 4.8 mV.

Both kits were run at their base points on the schematic, with 300 samples for the estimate and with the row's own 40 samples. The layout is not drawn yet, so no extracted netlist was run. Every simulated figure of this study comes from the runs at commit 34130e5 that the section Runs lists, and only the offset equation's ends are quoted from the sizing notes.

## Results

| Kit | Samples | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Least sample | Greatest sample | Row (-6 to 6 mV) |
|---|---|---|---|---|---|---|---|---|
| SKY130 | 300 | 1.629 | 1.039 | -1.487 | 4.746 | -0.827 | 4.870 | met |
| SKY130 | 40 | 1.504 | 1.209 | -2.123 | 5.131 | -0.762 | 4.152 | met |
| SG13G2 | 300 | 0.533 | 0.554 | -1.130 | 2.195 | -1.160 | 2.232 | met |
| SG13G2 | 40 | 0.554 | 0.604 | -1.258 | 2.367 | -0.767 | 2.001 | met |

All values are in mV, from the four `signoff sim` runs of the section Runs. Sample N is drawn with seed N, so the 40-sample runs hold the first 40 samples of the 300.

The statistics were computed from the samples themselves. Each sample's run folder under `build/signoff/RUN/spec/offset/tt_sample_N/` keeps the bench's printed line `vos_mv = ...` in `command.log`, and the 300 or 40 values were read from there. The mean is the plain average and sigma is the sample standard deviation with N - 1 in the denominator (Python's `statistics.mean` and `statistics.stdev`). Mean minus and plus three sigma computed this way agree with the two values of signoff's `spec/values.csv` to every printed digit, which also shows that signoff takes the N - 1 form.

## Outcome

The row is met on both kits. On SKY130 the 300-sample estimate of the upper end is 4.75 mV, just inside the 4.8 mV budget, and the row's 40 samples read 5.13 mV, inside the row and over the budget. The 300 samples split into seven disjoint sets of 40 (samples 1 to 40, 41 to 80 and so on up to 280), and their upper ends range from 4.05 to 5.13 mV. The first set, which is the one that the row judges, is the highest of the seven. That is the scatter that the design review warns about (R11), so a SKY130 point with a true 4.75 mV can read up to about 5.1 mV in the row. The seven SG13G2 sets read from 2.12 to 2.37 mV at their upper ends, and there too the first set is the highest.

Much of the SKY130 figure is systematic. Without mismatch the follower reads 1.433 mV on SKY130 and 0.521 mV on SG13G2 (the study's deck `nodes.sp`), close to the sample means. On SKY130 the driver's current density does not match the load's, so stage1 sits at 0.759 V while the mirror node is at 0.570 V. The SG13G2 base point already sized M6 for matched density, so stage1 sits at 0.655 V against 0.638 V on the mirror node, and its mean is a third of SKY130's. Removing the SKY130 systematic term would bring the upper end to about 3.3 mV.

## Offset equation

The sizing's offset equation is compared with the row's 40 samples in the sizing notes "Hand equations against ngspice on SKY130" and "Hand equations against ngspice on SG13G2" (sections Point: base), and the design review quotes those ends under R11. The notes' 40-sample ends are the same as this study's to every printed digit. Against the 300 samples they compare as follows (mean minus and plus three sigma, in mV):

| Kit | Equation | 300 samples | 40 samples |
|---|---|---|---|
| SKY130 | -1.383 to 4.248 | -1.487 to 4.746 | -2.123 to 5.131 |
| SG13G2 | -1.166 to 2.170 | -1.130 to 2.195 | -1.258 to 2.367 |

On SG13G2 the equation lies within 0.04 mV of both 300-sample ends. On SKY130 it lies 0.10 mV inside the lower end and 0.50 mV under the upper end, which is the end that the budget of 4.8 mV bounds. Its ends put the equation's mean at 1.43 mV, the offset without mismatch, while the 300 samples average 1.63 mV. That difference is more than three times the standard error of the mean (0.06 mV), so mismatch itself moves the SKY130 mean up. The equation's sigma of 0.94 mV is also 10 % under the samples' 1.04 mV. On SG13G2 the equation's mean of 0.50 mV and sigma of 0.56 mV both agree with the 300 samples within their scatter.

## Supply and common-mode rejection

The same study ran the PSRR and CMRR benches at the four CI corners on the schematic. The PSRR bench puts a small AC signal on VDD of the follower and reads the supply over the output at exactly 10 kHz. The CMRR bench biases the op-amp through its own loop with 1 GH from out to inn and 1 F from inn to an AC source, and runs AC twice at 10 Hz, once with the source on inn alone and once with the same source on inp too. What is left of the differential input in the second run is taken out with the first run's gain before the common-mode gain is formed.

| Figure | tt | slow | fast | fast_hot | Row |
|---|---|---|---|---|---|
| SKY130 PSRR at 10 kHz (dB) | 55.22 | 49.40 | 60.57 | 57.73 | at least 50 |
| SG13G2 PSRR at 10 kHz (dB) | 63.80 | 53.84 | 66.58 | 61.87 | at least 50 |
| SKY130 CMRR at 10 Hz (dB) | 56.43 | 50.47 | 61.56 | 58.83 | at least 70, stretch |
| SG13G2 CMRR at 10 Hz (dB) | 54.19 | 46.49 | 57.00 | 50.91 | at least 70, stretch |

The SKY130 base point misses the binding PSRR row at slow with 49.40 dB, and of these four corners the architecture's aim of 52 dB is missed at slow on SKY130 only. Both kits miss the CMRR stretch row at every corner.

The CMRR is set by the input pair, not the tail. A copy of the bench with M5's four fingers replaced by an ideal source of the tail's own 15.36 uA reads 57.13 dB on SKY130 at tt (deck `ideal_tail.sp`), only 0.7 dB above the 56.43 dB with M5. M1's drain sits on the mirror node at 0.570 V and M2's on stage1 at 0.759 V, so their output conductances differ (0.349 and 0.276 uS per finger), and a common-mode step that moves the tail changes their currents by different amounts. That difference over M2's gm (41.97 uS per finger) gives 55.2 dB (deck `pair.sp`). An earlier version of this study quoted 56.40 dB for an ideal source of 16.6 uA, 8 % above the tail's current, from a scratch deck that was not kept, and that figure is dropped. Matching the driver's current density to the load's would pull stage1 down to the mirror node and help the offset as well.

The benches were checked against second simulations in the rejection test, at tt.

| Check | Bench | Second simulation |
|---|---|---|
| SKY130 PSRR, clean | 55.22 dB | 55.22 dB from a 5 mV, 10 kHz ripple on VDD (peak to peak of four whole periods after two of settling) |
| SKY130 PSRR, 5 pF from stage1 to vss | 50.52 dB | 50.51 dB |
| SKY130 PSRR, 1 pF from vdd to stage1 | 55.22 dB | 55.22 dB |
| SKY130 CMRR, one M4 finger 5 % wider | 56.36 dB | 55.00 dB from the offset's shift between VDD/2 and VDD/2 + 50 mV |
| SG13G2 CMRR, one M4 finger 5 % wider | 54.98 dB | 54.83 dB |

The copy made worse with 1 pF from vdd to stage1 reads no lower, in the bench or in the transient. The loop holds the output still, so stage1 follows vdd at 10 kHz and the capacitor carries almost no current. The same holds for 1 pF from vdd to out (55.22 dB). Both stay in the test as listed misses, and the copy with 5 pF from stage1 to vss, which the pair has to charge, shows the bench reading lower when the ripple at the output grows.

In the follower the output also misses the input by the loop's own gain error, which for SG13G2's 67 dB is a quarter of the common-mode shift. The operating-point deck therefore measures that error with a -50 mV step in series with inn, which moves the output as far as the common-mode step does, and takes it out before the shift is compared. On SKY130 the remaining 1.4 dB comes from the offset's curvature with the common mode. The deck `curvature.sp` sweeps the clean follower's input from VDD/2 - 50 mV to VDD/2 + 50 mV in 5 mV steps, and the offset's slope grows from 1.09 uV per mV over the lowest step to 1.41 at VDD/2 and 1.96 over the highest (the follower's gain error of about 0.1 uV per mV included). Over the 50 mV above VDD/2 it averages 1.68 uV per mV, so the 50 mV step reads 1.5 dB more shift than the slope at VDD/2 that the AC bench sees. On SG13G2 the slope stays between 1.47 and 1.52 uV per mV, and the two readings there agree within 0.15 dB.

## Runs

Every simulated figure of this study was made at commit 34130e5 with ngspice 45 and signoff 1.6c, from the root of the worktree with `make all` run first and `OMP_NUM_THREADS=1` set. The offset runs:

```
signoff sim signoff/opamp_sky130.toml offset --schematic --samples 300 -j 2 --out build/signoff/offset_sky130_300
signoff sim signoff/opamp_sky130.toml offset --schematic --samples 40 -j 2 --out build/signoff/offset_sky130_40
signoff sim signoff/opamp_sg13g2.toml offset --schematic --samples 300 -j 1 --out build/signoff/offset_sg13g2_300
signoff sim signoff/opamp_sg13g2.toml offset --schematic --samples 40 -j 1 --out build/signoff/offset_sg13g2_40
```

The statistics were computed with this, for each run folder, and for a 300-sample run also over the seven sets of 40 in the order of the sample numbers:

```
python3 -c 'import glob, re, statistics as s
values = {}
for f in glob.glob("build/signoff/offset_sky130_300/spec/offset/tt_sample_*/command.log"):
    n = int(re.search(r"tt_sample_(\d+)/", f).group(1))
    values[n] = float(re.search(r"^vos_mv = (\S+)$", open(f).read(), re.M).group(1))
v = [values[n] for n in sorted(values)]
print(len(v), s.mean(v), s.stdev(v), min(v), max(v))
for k in range(len(v) // 40 if len(v) == 300 else 0):
    part = v[40 * k:40 * k + 40]
    print(40 * k + 1, s.mean(part) - 3 * s.stdev(part), s.mean(part) + 3 * s.stdev(part))'
```

The corner figures of PSRR and CMRR:

```
signoff sim signoff/opamp_sky130.toml psrr cmrr --schematic -j 2 --out build/signoff/rejection_sky130
signoff sim signoff/opamp_sg13g2.toml psrr cmrr --schematic -j 1 --out build/signoff/rejection_sg13g2
```

The table of checks was printed by the tests:

```
PYTHONPATH=. .venv/bin/python -m pytest -q -s tests/test_opamp_offset.py tests/test_opamp_rejection.py
```

The offsets without mismatch, the node voltages, the pair's conductances, the ideal-tail copy and the curvature come from the decks in `doc/studies/opamp_offset/`, at tt on the schematics of `make all`:

```
PYTHONPATH=. .venv/bin/python doc/studies/opamp_offset/study.py
```

The script stages each deck in its own folder under `build/opamp_offset/`, with the kit's model lines and a copy of `build/opamp.spice` or `build/sg13g2/opamp.spice`, and prints the commit and every figure. `nodes.sp` and `curvature.sp` run on both kits, and `pair.sp` and `ideal_tail.sp` on SKY130. `ideal_tail.sp` runs on a copy of the netlist whose M5 fingers are replaced by one source of the tail current that `pair.sp` reads.

An earlier version of this study ran the offset at commit 83b0ffb, PSRR and CMRR at 5852e22 and the tests at e5e3dc7, on an SG13G2 circuit whose cascode diode ran at 29.2 times M7c's current density instead of 35. Every SKY130 figure of those runs reads the same here to every printed digit. The SG13G2 offsets moved down by about 0.03 mV, PSRR up by 0.03 to 0.42 dB (53.84 against 53.42 dB at slow) and CMRR up by 0.13 to 0.22 dB.
