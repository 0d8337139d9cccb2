# Loop gain of the op-amp

The loop bench (`benches/loop.sp`, run as `benches/opamp_bench.py loop`) reads the loop gain T of the op-amp as the unity-gain follower of every op-amp row, with its input at VDD/2 and 2 pF on the output. The loop is broken on the wire from `out` to `inn`. T is defined so that its phase is near 0 deg at low frequency, and the phase margin is 180 deg plus the continuous phase of T where |T| crosses 0 dB.

## Method

The break sits between the op-amp's output with its load (low impedance) and the gate of M1 (high impedance). A plain voltage injection there is close but not exact, because the output impedance and the gate capacitance both load the break. We use Middlebrook's double injection instead, which gives the exact T of a single loop whatever the two impedances are. The deck holds two copies of the follower in one AC run:

| Copy | Injection | Measured ratio |
|---|---|---|
| `Xdut` | source `Vinject` of 1 V (AC) in series, from `out` to `inn` | Tv = -v(out) / v(inn) |
| `Xdut_i` | source `Iinject` of 1 A (AC) into the joined node, with a 0 V sensor on each side | Ti = -i(out side into the node) / i(node into inn) |

T follows as (Tv Ti - 1) / (Tv + Ti + 2). The AC sweep runs from 1 Hz to 1 GHz at 100 points a decade, and the phase is taken with `cph`. A wrapped phase is never read.

| Figure | Definition |
|---|---|
| `dc_gain_db` | \|T\| in dB at 10 Hz, interpolated in log frequency |
| `ugf_mhz` | frequency where \|T\| crosses 0 dB, interpolated in log frequency between the two points either side |
| `pm_deg` | 180 deg plus the continuous phase of T at that frequency, interpolated the same way |

The deck quits with status 1 and a `loop bench:` line, and prints no figure, in four cases:

| Case | Limit |
|---|---|
| operating point | either follower's output more than 50 mV from its input |
| phase at 10 Hz | more than 5 deg from 0 (positive feedback reads near 180 deg) |
| several crossings | \|T\| crosses 0 dB more than once, counted over the whole sweep |
| no crossing | \|T\| stays on one side of 0 dB over the whole sweep |

Note that ngspice keeps running after an error in a `let` line and still exits with status 0. A netlist whose `inn` draws no current at all (an ideal input), for example, makes Ti a division by zero, and the bench then prints no figure. The driver fails such a run, since every figure must be printed once as a finite number.

The bench was checked against an ideal op-amp (`tests/cases/opamp_loop/ideal.spice`) whose T is known in closed form. With an output resistance of 10 kOhm against 2.5 pF the break is far from ideal, and the bench still read 6.8018 MHz and 35.331 deg against 6.8019 MHz and 35.331 deg from the closed form of the case's loop gain, which the test evaluates with the case's own values. The same case netlist gives the cases just either side of each limit in `tests/test_opamp_loop.py` (a phase of -4 and -6 deg at 10 Hz, a resonant peak of -0.9 and +0.8 dB after the first crossing, an output 49 and 51 mV from the input).

## Pole-zero model at the SKY130 base point

The test `test_pole_zero_model_of_the_sky130_base_point` computes a model of the loop from the poles and zeros that the sizing equations name (the Onepair architecture, section Sizing), at the SKY130 base point (`cells/opamp_base_sky130.toml`) at tt on the schematic:

A(s) = A0 (1 + s/z_mirror)(1 - s/z_rz) / ((1 + s/p1)(1 + s/p2)(1 + s/p_rz)(1 + s/p_mirror))

Every gm, gds and capacitance comes from one ngspice operating point of the same netlist, summed over the fingers of each device, and the test evaluates the closed forms below from them. C1 and C2 are formed as `scripts/opamp-estimates` forms them, Cc is the sum of the 16 MIM units, and Rz (4193.9 ohm) is the Opamp object's own value.

| Term | Expression | Value |
|---|---|---|
| A0 | gm2/(gds2 + gds4) times gm6/(gds6 + gds7) | 80.42 dB |
| C1, C2, Cc | | 156.3 fF, 2164.7 fF, 1.5995 pF |
| p1 | gm1/Cc over A0 | 1.6 kHz |
| p2 | gm6 Cc/(C1 C2 + Cc (C1 + C2)) | 38.71 MHz |
| z_rz | 1/(Cc (1/gm6 - Rz)), in the left half-plane because Rz is above 1/gm6 | -38.71 MHz |
| p_rz | 1/(Rz C1) | 242.7 MHz |
| p_mirror | gm3/(Cgg3 + Cgg4 + Cdd1), M1's drain junction included | 22.58 MHz |
| z_mirror | twice p_mirror | 45.15 MHz |

The zero of Rz lands on p2, as Rz is placed to do. At the crossing the load mirror's doublet costs 15.1 deg (33.1 deg from its pole, 18.1 deg back from its zero) and Rz's own pole 3.5 deg.

| Figure | Pole-zero model | Loop bench | Test tolerance |
|---|---|---|---|
| dc gain | 80.42 dB | 80.40 dB | 1 dB |
| UGF | 14.727 MHz | 14.671 MHz | 10 % |
| phase margin | 71.48 deg | 71.36 deg | 5 deg |

The model is within 0.4 % and 0.12 deg of the bench, so the test `test_pole_zero_model_of_the_sky130_base_point` holds it to the bench as a plain pass. The pair's transit phase, which the sizing also counts, is left out of this model, and the agreement leaves little room for it at this point. Only this one point was compared. The SG13G2 base point was not run against such a model.

## Cc removed

A copy of the base-point netlist without the 16 units of Cc (the `cc` part left out of the Opamp's parts, so the dummies go too and Rz is left hanging on `zero`) still crosses 0 dB once on both kits, and the bench reads a negative margin at tt:

| Kit | UGF | Phase margin | Continuous phase at the crossing |
|---|---|---|---|
| SKY130 | 59.66 MHz | -30.36 deg | -210.36 deg |
| SG13G2 | 64.20 MHz | -49.66 deg | -229.66 deg |

A wrapped phase would have read +149.6 and +130.3 deg there, so margins of 329.6 and 310.3 deg that pass the row (R6). No case with a second crossing was needed to show the negative reading. Other corners were not run without Cc.

## Tail fault (R7)

The fault `tail_half_width` (`tests/faults/tail_half_width.patch`) makes the tail mirror's M5 two of M8's units instead of four, in the parts that the schematic and the layout share. M5's W and the tail current I5 halve, while M8 and M7 keep theirs. The clean and the faulted base points were run on the schematic at every CI corner, and the figures are as `signoff sim` printed them:

| Kit | Corner | Clean UGF | Faulted UGF | Clean PM | Faulted PM |
|---|---|---|---|---|---|
| SKY130 | tt | 14.671 MHz | 8.024 MHz | 71.362 deg | 74.183 deg |
| SKY130 | slow | 11.134 MHz | 5.9675 MHz | 76.757 deg | 78.275 deg |
| SKY130 | fast | 19.335 MHz | 10.77 MHz | 67.546 deg | 70.995 deg |
| SKY130 | fast_hot | 19.699 MHz | 10.933 MHz | 67.933 deg | 71.424 deg |
| SG13G2 | tt | 14.335 MHz | 8.7289 MHz | 70.893 deg | 75.185 deg |
| SG13G2 | slow | 10.805 MHz | 6.5853 MHz | 76.616 deg | 79.263 deg |
| SG13G2 | fast | 19.028 MHz | 11.851 MHz | 64.071 deg | 69.824 deg |
| SG13G2 | fast_hot | 18.062 MHz | 11.26 MHz | 67.363 deg | 72.181 deg |

The `ugf` row has a minimum of 10 MHz. The faulted UGF falls below it at tt and slow on both kits and stays above it at fast and fast_hot, so the fault fails the row on both kits. The clean base point holds the row at every corner, with its least margin at slow (11.13 MHz on SKY130, 10.81 MHz on SG13G2). The faulted UGF is 0.54 to 0.56 times the clean one on SKY130 and 0.61 to 0.62 times on SG13G2. That is more than half, as expected of a pair that is not fully in weak inversion, where gm falls by less than the current. gm1 itself was not read under the fault.

Both configurations hold the fault to `spec:ugf/schematic`, the row's item on the schematic, since the layout is not drawn yet. signoff applies the patch, rebuilds the schematic and runs the loop bench at the four corners, and both runs pass the fault:

| Configuration | signoff's line for `tail_half_width` |
|---|---|
| `opamp_sky130` | caught by spec:ugf/schematic: 5.96749 MHz (at least 10) at slow; 4 values from 5.9675 to 10.933, 2 outside |
| `opamp_sg13g2` | caught by spec:ugf/schematic: 6.5853 MHz (at least 10) at slow; 4 values from 6.5853 to 11.851, 2 outside |

The four values of each run are the faulted UGFs of the table above. Both runs end in SIGNOFF PARTIAL, since `--only faults` leaves the other checks out.

## Runs

Every figure above was made at commit 34130e5 with ngspice 45 and signoff 1.6c, on the schematic, from the root of the worktree with `PDK_ROOT` and `OMP_NUM_THREADS=1` set.

The ideal case, the pole-zero model and the Cc-removed readings are printed by the tests, which run the driver through `onepair.spice.header` at tt:

```
make all
PYTHONPATH=. .venv/bin/python -m pytest -q -s tests/test_opamp_loop.py -k "ideal_loop or hand_model or cc_removed or base_point"
```

At that commit the pole-zero test was named `test_hand_model_of_the_sky130_base_point`, which the `hand_model` of the filter selects; it now reads `pole_zero_model`. These runs read the SKY130 base point at 14.6708 MHz and 71.3596 deg, against 14.671 MHz and 71.362 deg from `signoff sim`. The two differ in the fourth digit because signoff writes its own model header.

The clean columns of the fault table come from the worktree, and the faulted columns from a copy of the same commit with the patch applied. The copy links the worktree's `.venv` and takes its device tables, and `make -o .venv/bin/onepair` keeps make from rebuilding that `.venv` through the link, because the copy's files are newer than it.

```
signoff sim signoff/opamp_sky130.toml loop --corner tt --schematic -j 2 --out build/signoff/loop_sky130_tt    # and slow, fast, fast_hot
signoff sim signoff/opamp_sg13g2.toml loop --corner tt --schematic -j 1 --out build/signoff/loop_sg13g2_tt    # and slow, fast, fast_hot

mkdir -p build/faulted && git archive HEAD | tar -x -C build/faulted
ln -s "$PWD/.venv" build/faulted/.venv
mkdir -p build/faulted/onepair/sizing/tables
cp -p onepair/sizing/tables/*.csv build/faulted/onepair/sizing/tables/ && touch build/faulted/onepair/sizing/tables/*
cd build/faulted && patch -p1 -i tests/faults/tail_half_width.patch && make -o .venv/bin/onepair schematics
signoff sim signoff/opamp_sky130.toml loop --corner tt --schematic -j 1 --out build/signoff/loop_sky130_tt    # the same eight runs inside the copy
```

signoff's own judgement of the fault, in the worktree:

```
signoff run signoff/opamp_sky130.toml --only faults -j 2
signoff run signoff/opamp_sg13g2.toml --only faults -j 2
```

An earlier version of this study ran at commit 7fe7618, on an SG13G2 circuit whose cascode diode ran at 29.2 times M7c's current density instead of 35. Every SKY130 figure of those runs reads the same here to every printed digit. On SG13G2 the UGFs moved by at most 0.012 MHz, the margins by 0.044 to 0.065 deg, and the Cc-removed reading from 64.05 MHz and -49.59 deg to 64.20 MHz and -49.66 deg.
