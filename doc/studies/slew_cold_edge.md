# Falling slew edge at slow and cold

The SKY130 op-amp has an NMOS input pair of W 32 um and L 1 um per device (four fingers of 8 um) on a tail of 16 uA at tt. The slew bench steps the follower's input from VDD/4 to 3 VDD/4 and back with 1 ns edges, and times each edge on the output between 0.35 VDD and 0.65 VDD. On the falling edge M1, whose gate is the output, carries the whole tail, and the tail node has to stay one gate-source voltage below the output. Near the end of the edge M5 runs out of drain voltage and the current that slews Cc collapses. The study "Input pair headroom at slow and cold" showed this for the device alone, and the design review (S4) asks for the slew bench itself at SKY130 1.62 V, ss and -40 C, with the pair as `sky130_fd_pr__nfet_01v8` and as `sky130_fd_pr__nfet_01v8_lvt`. At 1.62 V the window runs from 1.053 V down to 0.567 V.

## Setup

The netlist is the SKY130 base point as `netlist.opamp` writes it. The lvt copy changes the model name on the twelve `Xpair_` lines (eight devices and four dummies) and nothing else. When the study was run the kit had no lvt device, so the copy was made inside the study's script. The kit now offers `nmos_lvt` to schematics, and an `Opamp` with `pair_device = "nmos_lvt"` writes the same twelve lines (`tests/test_opamp.py`). Both netlists run through the slew bench's driver with the model lines of each corner, so the figures are those that signoff would print.

The script also runs a copy of the slew deck with probes on the four fingers of M5 and checks that it prints the same `sr_v_us` as the bench. It reads the tail current on the upper flat, its average over each edge's window, and the tail current and tail voltage at the moment the falling edge crosses 0.35 VDD. A DC sweep of the follower in 5 mV steps gives the range of inputs over which the output stays within 10 mV of the input, starting from VDD/2.

## Results

| Pair device | Rise (V/us) | Fall (V/us) | `sr_v_us` (V/us) |
|---|---|---|---|
| `nfet_01v8` | 5.99 | 4.42 | 4.42 |
| `nfet_01v8_lvt` | 5.50 | 5.63 | 5.50 |

Slew bench at SKY130 1.62 V, ss, -40 C, high R and C.

With `nfet_01v8` the falling edge is the slower one and misses the 5 V/us of the `slew_rate` row. The lvt pair makes the falling edge 27 % faster and the rising edge 8 % slower, so the rising edge becomes the slower one, at 5.50 V/us.

| Pair device | Tail on the upper flat | Tail over the rise | Tail over the fall | Tail at 0.567 V on the fall | Tail node there |
|---|---|---|---|---|---|
| `nfet_01v8` | 10.6 uA | 11.3 uA | 6.75 uA | 0.80 uA | 3.2 mV |
| `nfet_01v8_lvt` | 10.6 uA | 11.2 uA | 9.44 uA | 5.65 uA | 34 mV |

Tail current of M5 at slow and cold, from the probed copy of the deck.

The tail table shows the mechanism. Both pairs draw the same tail current on the flat and over the rise, and the difference lies entirely in the falling window. With `nfet_01v8` the tail node is at 3.2 mV when the output reaches 0.567 V and the tail current is down to 0.80 uA, close to the 1.02 uA that the headroom study found for one device with no voltage left for the tail. The lvt pair keeps 34 mV on the tail node and 5.65 uA there. The rising edge is slower with lvt at every corner, although its window sees about the same average tail current. We did not look into the cause.

The same runs at the CI corners are below. The lvt pair raises `sr_v_us` by 5 to 12 % there, and every corner meets the row with either device.

| Corner | Rise, `nfet_01v8` | Fall, `nfet_01v8` | Rise, lvt | Fall, lvt | `sr_v_us`, `nfet_01v8` | `sr_v_us`, lvt |
|---|---|---|---|---|---|---|
| tt | 10.4 | 9.33 | 10.1 | 9.96 | 9.33 | 9.96 |
| slow | 9.48 | 8.25 | 9.26 | 8.92 | 8.25 | 8.92 |
| fast | 12.4 | 11.2 | 12.0 | 11.8 | 11.2 | 11.8 |
| fast_hot | 18.4 | 15.3 | 17.8 | 17.1 | 15.3 | 17.1 |

Edges in V/us, base point, corners as in the project's configuration.

## Input range

The upper flat of the bench lies above the follower's input range at every corner, with either device. The follower's output stays within 10 mV of its input only up to the inputs below, while the upper flat sits at 3 VDD/4. On that flat the output runs to near VDD instead (1.60 V at slow and cold, 1.78 V at tt), and the falling edge starts from there. The bench still times both edges between their crossings. The crossing at 0.65 VDD also lies above the range with the lvt pair at every corner, and with `nfet_01v8` at slow and cold and, by 3 mV, at slow, so the end of the rising window is the output on its way to the rail rather than following its input.

| Corner | 3 VDD/4 | Follows up to, `nfet_01v8` | Follows up to, lvt |
|---|---|---|---|
| slow_cold | 1.215 V | 0.98 V | 0.86 V |
| tt | 1.35 V | 1.20 V | 1.06 V |
| slow | 1.215 V | 1.05 V | 0.92 V |
| fast | 1.485 V | 1.36 V | 1.22 V |
| fast_hot | 1.485 V | 1.42 V | 1.25 V |

The top of the range lies where M1 leaves saturation, about one threshold of M1 above the mirror node, which sits one load gate-source voltage below VDD. The lvt pair's lower threshold therefore lowers the top, by 0.12 to 0.17 V here. At the bottom of the range the DC sweep keeps the output within 10 mV down to 0.24 V or lower at every corner, because at DC a starved pair still balances. On the lower flat at slow and cold the `nfet_01v8` output is still 29 mV above its input 3.9 us after the falling edge (0.434 V against 0.405 V), while the lvt pair's has settled (0.404 V).

## Outcome

The slew result favours `nfet_01v8_lvt`. It lifts `sr_v_us` at slow and cold from 4.42 to 5.50 V/us, past the 5 V/us of the `slew_rate` row, and by 5 to 12 % at the CI corners. It costs 0.12 to 0.17 V at the top of the input range, which the bench's upper flat already exceeds with either device. Only the slew bench and the follower's DC transfer were run with the lvt pair. Gain, phase margin, offset, CMRR and PSRR with the lvt card were not run, and neither were mismatch samples. Note that `slew_rate` is a stretch row, so no binding row fails with either device.

We therefore take `nfet_01v8_lvt` for the SKY130 input pair. The sizing will sweep its device tables on the lvt card, and the layout will draw the device with its implant, which the kit does not do yet (it refuses to draw `nmos_lvt`). The base point keeps `nfet_01v8`, so that the figures of the other op-amp studies and of `signoff run` in this step all describe one netlist. The loss at the top of the input range has to be checked by the sizing, since a lower top also lowers the level up to which the follower of every bench can follow.

## Run

The script was run at commit c08d362 in the worktree with a clean tree, from the repository root with `PDK_ROOT` set and `make all` done, with ngspice 45. It writes its run folders under `build/slew_cold_edge/` and prints the tables, whose figures are rounded here.

```
PYTHONPATH=. .venv/bin/python doc/studies/slew_cold_edge/study.py
```

The figures of the `nfet_01v8` pair at the four CI corners equal those of `signoff sim signoff/opamp_sky130.toml slew --corner CORNER --schematic` at the same commit.
