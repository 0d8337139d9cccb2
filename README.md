# Onepair

Onepair is a Python library of analog layout primitives drawn with klayout.db, and a two-stage
Miller op-amp with its beta-multiplier bias reference built from them. One source draws both
SKY130 (sky130A) and IHP SG13G2. Every cell is drawn in integer nanometres on the kits' 5 nm grid,
its schematic is written from the same parameters by separate code, and it is judged after
extraction against a locked specification over corners and mismatch.

## On a fresh machine

```
make          # installs the package into .venv and builds every cell from source
make test     # runs the tests and signs off every configuration
```

The project needs the machine's `signoff` command, which runs DRC, LVS, extraction and the
benches. A configuration is signed off only when the last line of `signoff run` is SIGNOFF PASS.
A last line of SIGNOFF OPEN means that everything that failed is on the pending list,
`signoff/pending`, which `.ci/run` prints.
The other tools (Python 3.11, Magic, Netgen, ngspice and KLayout) come with the machine, and the
process kits are read from `$PDK_ROOT`.

## Cells

The SKY130 primitives are built by these command lines, which the Makefile runs.

```
onepair mirror --kit sky130 --ratio 1:4 --w 2 --l 1 --pattern ABBA --dummies 1 -o build/mirror.gds
onepair pair --kit sky130 --w 8 --l 1 --fingers 4 --quad --ring ptap -o build/pair.gds
onepair caparray --kit sky130 --unit 100 --groups 4:4 -o build/caparray.gds
onepair resistor --kit sky130 --w 0.69 --l 10 -o build/resistor.gds
onepair mos --kit sky130 --device nmos --w 2 --l 0.5 --fingers 4 -o build/nmos_multifinger.gds
```

The Makefile also builds three more mirrors, a PMOS device, a narrow resistor and two more capacitor
arrays (80 fF on SKY130 and 150 fF on SG13G2), listed in the primitives note (`doc/primitives.md`),
which are held to DRC, LVS and extraction only.

The same source draws the IHP SG13G2 primitives. The Makefile builds them with the same command
lines and `--kit ihp-sg13g2`, each into `build/sg13g2/`, where `signoff/prims_sg13g2.toml`
finds them.

```
onepair mirror --kit ihp-sg13g2 --ratio 1:4 --w 2 --l 1 --pattern ABBA --dummies 1 -o build/sg13g2/mirror.gds
onepair pair --kit ihp-sg13g2 --w 8 --l 1 --fingers 4 --quad --ring ptap -o build/sg13g2/pair.gds
onepair caparray --kit ihp-sg13g2 --unit 100 --groups 4:4 -o build/sg13g2/caparray.gds
onepair resistor --kit ihp-sg13g2 --w 0.5 --l 10 -o build/sg13g2/resistor.gds
onepair mos --kit ihp-sg13g2 --device nmos --w 2 --l 1 --fingers 2 -o build/sg13g2/nmos.gds
onepair mos --kit ihp-sg13g2 --device nmos --w 2 --l 1 --fingers 2 --devices pcell -o build/sg13g2/nmos_pcell.gds
onepair mim --kit ihp-sg13g2 --w 1.14 --l 1.145 -o build/sg13g2/cmim.gds
```

On SG13G2, `--devices pcell` places the kit's SG13_dev PCells for the MOS and MIM devices instead
of our own drawing. The SG13G2 devices note (`doc/sg13g2_devices.md`) compares the two drawings,
and `make study-sg13g2-devices` regenerates its tables. It is a study and is not part of
`make test`.

Without `-o`, a command writes `build/CELL_KIT.gds` and its schematic in the current folder and
says where. Any folder missing on the way to the output is made. The statement of work gives these
two lines, which run as written in an empty folder:

```
onepair pair --kit sky130 --w 8 --l 1 --fingers 4 --quad --ring ptap
onepair mirror --kit ihp-sg13g2 --ratio 1:4 --w 2 --l 1 --pattern ABBA --dummies 1 -o build/mirror_sg13g2.gds
```

The same cell from Python:

```python
from onepair import Kit, Mirror

cell = Mirror(Kit("sky130"), ratio=(1, 4), w=2, l=1, pattern="ABBA", dummies=1).build()
cell.write("build/mirror.gds")
```

W is the width of one finger in um and L the channel length in um. Both must lie where the kit's
model cards hold, since ngspice cannot simulate the cell otherwise.

| Kit | Device | W of one finger (um) | L (um) |
|---|---|---|---|
| SKY130 | nfet_01v8, pfet_01v8 | 0.42 to 100 | 0.15 to 20.2 |
| SG13G2 | sg13_lv_nmos, sg13_lv_pmos | 0.15 to 10 | 0.13 to 10 |

The SKY130 range is where the bins of both of the kit's model libraries meet (the combined one
reaches W 1010 um, the older one stops at W 100 um and the combined one at L 20.2 um). Inside it,
a few narrow strips of long devices, mostly PMOS of L 5.5 um and up, are refused as well, because
there the binned PCLM of the combined cards goes negative at a process corner and ngspice stops.
The SG13G2 cards are not binned, and the range is the one that they state for their fit. The
generated tables `onepair/kits/sky130_models.py` and `onepair/kits/sg13g2_models.py` hold the
ranges and the strips, and `scripts/model-ranges` writes them again from the cards under
`$PDK_ROOT`.

Each command writes the GDS
with every pin labelled on metal in the top cell, and the schematic beside it
(`build/mirror.spice`). `onepair mos` draws one device of several fingers in its guard ring,
with pins d, g, s and b. Bad input gets a one-line error, exit status 2 and no file.

### Mirror

| Pin | Meaning |
|---|---|
| in | drain and gate of the diode device A |
| out (out1, out2, ...) | drains of the output devices B, C, ... |
| s | common source |
| b | body, on the guard ring |

The ratio gives the unit count of each device (1:4, 1:4:12). The pattern ABBA asks for a
mirror-symmetric row, so every device has its centroid at the row's centre. When more than one
count is odd, every count is doubled first (1:1 becomes ABBA, 1:3 becomes BBBAABBB), and the
schematic carries the doubled finger counts. ABAB asks for plain interdigitation. An explicit unit
string such as `BBABB` or `ABBB/BBBA` (rows split by `/`) is accepted when its letter counts are a
whole multiple of the ratio. Dummies are added at both ends of every row, with gate, source and
drain tied to the body. An NMOS mirror sits in a ptap ring and a PMOS one (`--device pmos`) in an
ntap ring inside its own n-well. From Python, `sources` gives each device its own source pin, as a
degenerated output needs (`Mirror(kit, ratio=(1, 4), ..., sources=("s", "sr"))` puts the four units'
sources on pin `sr`).

### Pair

| Pin | Meaning |
|---|---|
| d1, g1 | drain and gate of device 1 (A) |
| d2, g2 | drain and gate of device 2 (B) |
| s | common source |
| b | body, on the guard ring |

`--fingers` is the finger count of each device, and must be even. With `--quad` the two devices
are cross-coupled in two rows (AABB over BBAA for four fingers), each quarter holding half of a
device's fingers, so both centroids fall on the centre of the array in x and y. Without it the
fingers share one mirror-symmetric row. `--ring` may be left out, since an NMOS pair always gets a
ptap ring and a PMOS one an ntap ring.

With `--quad`, L must be at least 0.435 um on SKY130 and 0.305 um on SG13G2 (0.245 um for a finger
narrower than 0.3 um on SG13G2), whatever the device, finger count and dummies. Below it the gate
landings of the lower row and the drain landings of the upper row come closer than the first
metal's spacing, so the quad is refused with one line that names its least L. The builder computes
that L from the rows' wiring and the kit's metal spacing, and `scripts/quad-least-l` builds the quad
at every 5 nm step of L to show that it routes from exactly there. The one-row pair has no such
limit.

### Capacitor array

| Pin | Meaning |
|---|---|
| a, b (c, ...) | top plates of groups A, B, ... on met4 (TopMetal1 on SG13G2) |
| bot | common bottom plate on met3 (Metal5 on SG13G2), and every dummy unit |

`--unit` is the capacitance of one MIM unit in fF at the typical corner, from which a square unit
is sized to within 1 %. Its side is an even number of grid steps (a multiple of 10 nm), because the
wiring meets each plate at its centre, which must stay on the grid. On SG13G2 the smallest unit is
therefore 2.17 fF, a plate of 1.15 um. `--groups` gives the unit count of each top plate. Two equal
groups in a multiple of four are cross-coupled as ABBA over BAAB, so a half turn maps group A with
its wiring onto group B and both see the same wiring capacitance. Other counts of two groups must be
even and are spread about the centre. Three or more groups share one mirror-symmetric row, in which
at most one group may be odd. `--dummies` rings of dummy units (one by default) surround the array,
with their top plates tied to `bot`. On SG13G2 a unit is at most 8450 fF, the MIM of 75 um square
that MIM.g allows.

### Resistor

| Pin | Meaning |
|---|---|
| p, n | the two heads, on met1 (Metal1 on SG13G2) |
| b | body, on the ptap guard ring |

On SKY130 `onepair resistor` draws one `sky130_fd_pr__res_high_po` of a fixed width (0.35, 0.69,
1.41, 2.85 or 5.73 um) and a body length `--l` of at least 0.51 um. On SG13G2 it draws one `rppd`
of any width from 0.5 um (Rppd.a) and a body length of at least 0.5 um (Rppd.e).

### Bias reference

```
onepair bias --kit sky130 --i 4 -o build/bias.gds
onepair bias --kit ihp-sg13g2 --i 4 -o build/sg13g2/bias.gds
```

The bias reference is the beta multiplier that feeds every current of the op-amp. An NMOS diode and
four units of the same size over a poly resistor form a 1:4 `Mirror` (the four units have their own
source pin), and a PMOS `Mirror` sets both branches and copies the reference into the output leg,
into a sense leg of a quarter of it, and on SG13G2 into a cascode leg of a quarter, whose
diode-connected NMOS sets the gate of M7c in the op-amp. The sense leg drives a 1:4 NMOS mirror that
holds the gate of the start-up device low against a weak pull-up (a PMOS of W 0.42 um, L 18 um on
SKY130 and W 0.15 um, L 10 um on SG13G2, its gate on vss) once the reference runs. While the core is
off, the pull-up turns the start-up device on, which pulls the PMOS gate line down. The start-up
device is W 1 um, L 2 um on both kits.

| Pin | Meaning |
|---|---|
| vdd, vss | supply and ground, with every guard ring |
| out | the output leg, a PMOS drain that feeds the diode M8 of the op-amp |
| cas | SG13G2 only: gate of the cascode leg's diode, the bias of M7c |

`--i` is the reference current in uA at the typical corner, from 2 to 20. The resistor length for it
is read from a table of the kit (`onepair/blocks/data/bias_resistor_KIT.csv`), which
`make bias-resistor-table` writes from ngspice runs of the extracted cell at the typical corner,
because the core is not in weak inversion, so the voltage across R is not the n UT ln 4 of the
textbook formula. The resistor is drawn as equal segments in series of at most 20 um each. Every
segment adds its own contact heads, and the table therefore holds its own rows for each segment
count. The builder takes the fewest segments whose rows span the wanted current and interpolates
the length among the rows of that count alone. The resistor is `res_high_po` of W 0.69 um on
SKY130 and `rppd` of W 0.5 um on SG13G2, the only one that `--resistor` takes on each kit, and
`rhigh` is refused, since its negative temperature coefficient adds to the PTAT rise of the
current. On SG13G2, `--cascode-w` and `--cascode-l` size the cascode leg's diode (W 0.3 um,
L 3.5 um unless given), which the op-amp builder sets. SKY130's reference has no cascode leg, so
there both options are refused.

`signoff/bias_sky130.toml` and `signoff/bias_sg13g2.toml` sign off the cell at the locked corners
and at the slow and cold crossing (ss, lowest supply, -40 C, high R), with two benches run by
`benches/bias_bench.py`. The ref bench prints `iref_dev_pct`, the output current against the design
current, at an operating point forced into the running state. The startup bench takes the final
current from the same forced operating point and then ramps the supply in 1 us, in 10 ms, and in 1
us with the NMOS gate node held at vss until the ramp ends. `started` is 1 only when all three runs
hold 90 % of the final current 100 us after their ramp. `t90_us` is the slowest run's time from its
ramp's end to the last crossing of 90 %, and 0 when none falls below it after the ramp. `i_off_pct`
is the drain current of the start-up device alone, through a 0 V source that the script puts in
series with it in the extracted netlist, against the output current. The ref bench prints it too,
from its operating point, so that 40 mismatch samples at the typical corner can hold it under 1 %
in every sample (row `startup_off_mismatch`) without 40 runs of the long transient. The same
samples give the stretch row `current_mismatch`, one sigma of the output current over its mean,
at most 0.0333 so that three sigma stays within 10 % of the mean. Both benches load the output
leg with a diode like M8 and, on SG13G2, the cascode leg with a stand-in M7c over M7, and print
their saturation margins. `scripts/bias-corner-table` writes the reference current and its factor
against typical at every corner of the configuration from the ref bench on the extracted cell
(`onepair/blocks/data/bias_corners_KIT.csv`), which the sizing reads.

The start-up device is there to make the start fast as well as certain, so both configurations
also hold `t90_us` to the specification's stretch limit of 10 us as a binding row of their own,
`startup_bound`. The fault `startup_removed` deletes the start-up device from the parts that the
layout and the schematic share, and must fail `starts`, and a second entry with the same patch,
`startup_removed_bound`, must fail `startup_bound`. On SG13G2 the extracted core without its
start-up device leaves the held state by itself at every corner, so there `startup_removed` is a
listed miss in `signoff/pending`, while `startup_removed_bound` catches it at slow_cold.

### Op-amp

```
onepair opamp --kit sky130 --sizes cells/opamp_base_sky130.toml -o build/opamp.spice
onepair opamp --kit ihp-sg13g2 --sizes cells/opamp_base_sg13g2.toml -o build/sg13g2/opamp.spice
```

The op-amp is the two-stage Miller amplifier of the Onepair architecture. An NMOS pair (M1 on inn,
M2 on inp, cross-coupled in a quad) drives a 1:1 PMOS mirror (M3, M4), whose output `stage1` sets
the gate of the PMOS driver M6. The reference's output leg feeds the diode M8, the tail M5 is four
of its units, and the sink M7 takes its gate from M8. On SG13G2 the cascode M7c (W equal to W7,
L 1 um) sits on M7, its gate on the reference's cascode leg. Cc (MIM units in a common-centroid
array) and Rz (poly resistor) run in series from `stage1` to the output. The `bias` subcircuit of
the reference is placed inside.

| Pin | Meaning |
|---|---|
| inp, inn | non-inverting and inverting inputs |
| out | output, for a 2 pF load |
| vdd, vss | supply and ground |

The layout is not drawn yet, so `onepair opamp` writes the schematic alone. A sizes file holds the
decision variables (W1 L1, W3 L3, W5 L5, W6 L6, W7 L7 in um, `cc_pf`, `ibias_ua`) and four
operating-point estimates (`gm6_us`, `c1_ff`, `c2_ff`, `i7_ua`), which `scripts/opamp-estimates`
prints from an ngspice operating point of the file's own op-amp at the typical corner. Rz is placed
on the second pole, Rz = 1/gm6 + (C1 C2 + Cc (C1 + C2)) / (gm6 Cc^2), which puts the zero of the
compensation on gm6 Cc / (C1 C2 + Cc (C1 + C2)). On SG13G2 the cascode leg's diode is a copy of
M7c scaled to the leg's current (a quarter of Ibias) and run at 35 times M7c's current density, so
that M7 and M7c both stay in saturation over the corners (R26). The netlist splits every device
into the fingers that the layout will draw: fingers of at most 8 um on SKY130 and 5 um on SG13G2,
an even count for the pair and the load, rows of at most eight units for M6 and M7, and two
dummies for every row. Cc is a multiple of eight units of at most 100 fF.

`onepair opamp` refuses a sizes file whose decision variables lie outside the sizing's bounds, or
whose estimates lie outside their own, with one line that names the value and its range, exit
status 2 and no file. An unknown key, at the top of the file or in a table, is refused too.

| Variable | SKY130 | SG13G2 |
|---|---|---|
| w1, l1 (um) | 1 to 64, 0.5 to 4 | 1 to 96, 0.5 to 4 |
| w3, l3 (um) | 1 to 64, 0.5 to 4 | 1 to 64, 0.5 to 10 |
| w5, l5 (um) | 1 to 64, 0.5 to 4 | 1 to 64, 0.5 to 10 |
| w6, l6 (um) | 1 to 200, 0.15 to 2 | 1 to 200, 0.13 to 2 |
| w7, l7 (um) | 1 to 200, 0.5 to 4 | 1 to 200, 0.5 to 10 |
| cc_pf | 0.5 to 5 | 0.5 to 5 |
| ibias_ua | 2 to 20 | 2 to 20 |
| gm6_us | 2 to 100000 | 2 to 100000 |
| c1_ff | 0.5 to 10000 | 0.5 to 10000 |
| c2_ff | 2000 to 20000 | 2000 to 20000 |
| i7_ua | 0.01 to 100000 | 0.01 to 100000 |

The decision variables' bounds are those of the Onepair architecture (section Sizing), kept in
`BOUNDS` in `onepair/blocks/opamp.py`, which the sizing search will read. The estimates' bounds
hold what `scripts/opamp-corner-estimates` printed at seven corners of those bounds, and their
reasons stand beside them in the code. Rz, which follows from the estimates and Cc, must lie
between the kit's shortest resistor and 1 MOhm. A finger, or on SG13G2 the reference's cascode
diode, that the kit's model cards do not cover is refused with the kit's own range in the message.
Part of the box is refused this way: at the corners of the bounds where the second stage carries
13 to 15 nA, gm6 is under 2 uS, and where it carries the most, Rz is under the shortest resistor.

On SKY130 a sizes file may set `pair_device = "nmos_lvt"`, which puts the pair on
`sky130_fd_pr__nfet_01v8_lvt`. The study "Falling slew edge at slow and cold" takes that device for
the pair, and the kit offers it to schematics only until its layout is drawn.

`cells/opamp_base_sky130.toml` and `cells/opamp_base_sg13g2.toml` are the base points, taken from
the budget of the Onepair architecture (section The op-amp), each value with its reason. The sizing
search will replace them with front rows.

`signoff/opamp_sky130.toml` and `signoff/opamp_sg13g2.toml` hold the op-amp to every locked row at
the four locked corners with seven benches, each a deck in `benches/` that
`benches/opamp_bench.py` runs on signoff's netlist. With no layout, signoff judges each row's
`ROW/schematic` item on the schematic, and the rows themselves are on the pending list.

| Bench | Circuit | Figures |
|---|---|---|
| loop | the follower, its feedback wire broken by Middlebrook's double injection | `dc_gain_db` at 10 Hz, `ugf_mhz`, `pm_deg` from the continuous phase, `gbw_mhz` (the loop gain's magnitude at 100 kHz times 0.1 MHz) |
| op | the follower at VDD/2 | `idd_ua`, the tail current `i5_ua` and the second stage's `i7_ua`, `vmirror_v` and `vstage1_v` (the drains of M1 and M2), and on SG13G2 `m7_sat_margin_mv` and `m7c_sat_margin_mv` |
| offset | the follower at VDD/2 | `vos_mv`, the output less the input |
| psrr | the follower, an AC signal on VDD | `psrr_10k_db`, the supply signal over the output's at 10 kHz |
| slew | the follower, input steps from VDD/4 to 3 VDD/4 and back | `sr_v_us`, the slower edge from 20 % to 80 % |
| cmrr | open loop, biased through 1 GH from out to inn | `cmrr_db` at 10 Hz |
| swing | an inverting stage of gain -1 with the inputs at VDD/2 | `headroom_high_v`, `headroom_low_v`, where the open-loop gain is 6 dB down |

The rows of the specification are judged with the input at VDD/2. On SKY130 the follower's output
stays within 10 mV of its input only up to 0.98 V at slow and cold, 1.05 V at slow and 1.20 V at tt
(study "Falling slew edge at slow and cold", run at commit c08d362). Above that the output runs to
near VDD (1.60 V at slow and cold and 1.78 V at tt with the input at 3 VDD/4), so the slew bench's
upper step lies above the range at every corner. At DC the output follows down to 0.24 V or lower
at the study's five corners, but with the input at 0.3 V the tail leaves saturation: the unity-gain
frequency fails its row at every corner and the loop gain fails its row at -40 C. The range over
which every row holds is not measured yet. On SG13G2 the input range is not measured yet.

Every deck quits with status 1, and prints no figure, when its operating point is wrong: an output
more than 50 mV from where it belongs, or a tail current under 0.3 of its typical value, which the
script reads through a 0 V source that it puts in series with every finger of M5. A second set of
0 V sources goes in series with every finger of M7 (gate on nbias, source on vss, drain on neither
tail nor nbias), whose sum is the op bench's `i7_ua`. The script also fails on a netlist without
the `opamp` subcircuit, on an op bench whose netlist has no finger of M7 (so a behavioural stand-in
cannot pass for the op-amp there), and on a figure that is missing or is not a finite number. The loop bench quits as well when the phase at 10 Hz is more than 5 deg from zero
or the loop gain crosses 0 dB other than exactly once, since a wrapped phase would pass an unstable
loop. On SG13G2 the op bench reads the saturation voltages of M7 and M7c from one finger of each,
held by controlled sources at the terminal voltages of the real devices, so that the figure needs
no device names and will also serve the extracted netlist. `opamp_sg13g2` holds both margins to at
least 50 mV as rows of its own.

### Equations against ngspice

```
onepair size --kit ihp-sg13g2 --compare cells/opamp_base_sg13g2.toml -o build/size/opamp_base_sg13g2.md
```

From the project's root, `onepair size --compare SIZES` writes the schematic of the sizes file to
`build/size/STEM/opamp.spice` and runs every op-amp bench on it through `signoff sim` at
schematic level: once at the four locked corners, with the offset row's 40 mismatch samples at tt,
and once at the slow-cold crossing (the slow corner at -40 C, `--samples 0`), each into its own
folder under `build/size/STEM` with its log beside it. It then calls the sizing's hand equations
(`onepair.sizing.equations`) at tt, slow, fast, fast_hot and slow_cold and prints for each corner
a Markdown table of every figure from both, their difference and its tolerance: 10 % of ngspice's
figure for `ugf_mhz`, `gbw_mhz` and `sr_v_us`, 3 dB for `dc_gain_db`, 5 deg for `pm_deg`, and 5 %
for `idd_ua`, `i5_ua`, `i7_ua`, `vmirror_v` and `vstage1_v`; the other figures are shown with no
tolerance. The offset figures are the row's mean - 3 sigma and mean + 3 sigma at tt. The header
names the kit, the sizes file, the commit and both signoff commands, which `runs.json` in the
folder records. `-o FILE.md` writes the tables to a file, `-j` gives signoff its cores (2 unless
given), and `--figures build/size/STEM` reads an earlier run's folders again without running
signoff. A SKY130 point takes several minutes, an SG13G2 point about two.

The command exits 0 when every figure with a tolerance is within it, and 1 when one misses (the
tables are still written) or when a run lacks a bench, a corner or a figure, or holds one that is
not a finite number: a failed ngspice run is a failure, never a blank. It exits 2 on bad input:
an unknown kit, a sizes file that is missing, garbled or for the other kit, a device table that is
missing or garbled, or a `--figures` folder without `runs.json` or of another sizes file. Each failure is one line on
stderr. `onepair size --kit K -o fronts/K.csv`, the sizing search, is not written yet.

The equations read device tables that `make tables` (part of `make all`) sweeps in ngspice with
`scripts/device-tables`: every MOS of the kit over L, VSB, VGS and VDS at the five corners of the
bias table, one finger at the builder's widest finger, with the current, gm, gmb, gds, the
saturation voltage, Cgg, Cgd, Cgb, Cdd and the phase of y21 at 10 MHz. The tables hold about 11 MB
(SG13G2) and 14 MB (SKY130), so they are built, not committed, into `onepair/sizing/tables/`,
beside a small mismatch table and a table of the op-amp's resistor and MIM unit at every corner.
`JOBS` sets the ngspice runs that share the cores (2 unless given). `doc/sizing_sky130.md` and
`doc/sizing_sg13g2.md`, which `scripts/sizing-note` writes from the runs of `onepair size
--compare`, put the equations beside ngspice for four points a kit, and the study "Hand equations
against ngspice" explains the equations and their misses.

## Checks

Two checks of our own judge what extraction and LVS cannot see, and `make test` runs them on
every built cell.

```
onepair check --kit sky130 build/pair.gds build/mirror.gds
```

The centroid check extracts every MOS finger with KLayout, groups the fingers into devices by
their gate and drain nets, prints each device's centroid, and fails when two matched devices (same
type, finger size and source) lie more than one grid step (5 nm) apart in x or y. The ring check
fails when a guard ring's tap, licon, li1, mcon or met1 does not form one closed loop around the
devices inside it. A ring with a missing segment is still one net, so LVS passes it. `--only
centroid` or `--only ring` runs one check. The command exits 1 when a check fails and 2 when a
file is missing or cannot be read.

A third check of our own, the grid check, fails when a vertex of a box, a polygon or the outline of
a path in the flattened cell is not a multiple of the kit's grid (5 nm). It names the first such vertex (by layer, then y, then x)
with its layer and place in um, and labels are not counted. It looks at every shape before merging,
so it also flags a shape that lies inside a larger one on the same layer, which the kit's deck does
not see. It runs only when named, and `make check` runs it on every cell of both kits. It exits 1
on a vertex off the grid and 2 when a file is missing, empty or unreadable, has no shapes, or has a
database unit that does not divide the grid.

```
onepair check --kit sky130 --only grid build/caparray.gds build/pair.gds
```

On SG13G2 two more checks hold rules that the kit's DRC deck reads more loosely than the SG13G2
layout rules do. They run only when named, and `make check` runs both on every SG13G2 cell.

```
onepair check --kit ihp-sg13g2 --only latchup --only wide_spacing build/sg13g2/pair.gds
```

The latch-up check (LU.b) fails when any point of N+ Activ in PWell lies more than 20 um from a
substrate tie, which is pSD Activ in PWell with or without contacts. It prints the farthest point
of N+ with its distance, also in a cell that passes. The deck flags an N+ area only when no part of
it comes within reach, so it passes a long area whose far end is out of reach. The wide-spacing
check (M1.e, M1.f, Mn.e, Mn.f and TM2.bR) asks for 0.22 um beside Metal1 wider than 0.3 um and
0.24 um beside Metal2 to Metal5 wider than 0.39 um over a parallel run above 1 um, 0.6 um on Metal1
to Metal5 where both the width and the run pass 10 um, and 5 um beside TopMetal2 wider than 5 um
over a run above 50 um outside inductors (IND). It prints the smallest space under each failing rule
and the worst one, the space farthest under its own rule, with its place and layer. The deck does
not see a space between two wide lines or a notch. `--top` names the top cell of a file that holds
more than one. Both checks exit 1 on a violation and 2 when a file is missing, empty or unreadable
or has no such top cell.

On SG13G2, `signoff` compares layout and schematic with Magic and Netgen. The statement of work
names KLayout there, so `make test` also runs the kit's own KLayout LVS (`run_lvs.py` from
`$PDK_ROOT` in deep mode) on every SG13G2 cell and fails on any mismatch:

```
scripts/klayout-lvs build/sg13g2/pair.gds build/sg13g2/pair.spice pair
```

It prints `match` or `MISMATCH` with the log under `build/klayout_lvs/CELL`, and exits 1 on a
mismatch and 2 when it cannot run. The schematic lists every dummy with all four terminals on the
body, because the kit's deck keeps such a device. Netgen in `signoff` matched the cells both with
and without these lines.

## Layout of the repository

| Folder | Contents |
|---|---|
| onepair/kits | layer map, rule table and device drawing for each kit |
| onepair/primitives | unit patterns, guard ring, MOS array, mirror, pair, capacitor array, resistor |
| onepair/route.py | the router: wires on tracks, via stacks and a spacing check over every net |
| onepair/blocks | the bias reference, placed and routed from primitives, its tables in `data`, and the op-amp's parts |
| onepair/checks | the centroid, ring, latch-up and wide-metal spacing checks |
| onepair/sizing | the device tables' reader, the op-amp's hand equations and their comparison with ngspice (`onepair size --compare`) |
| onepair/netlist.py | schematic netlists from cell parameters |
| benches | ngspice testbenches, one for each bench of the specification, and the scripts that stage them |
| cells | the op-amp's sizes files, the base points and in `points` the further points of the sizing notes |
| signoff | the configurations, the locked limits and the pending list |
| tests | pytest suite, with cases (our inputs), fixtures and faults |
| doc | design notes (`primitives.md`), the sizing notes, the design review table and studies |
| scripts | `signoff-gate`, which runs each configuration and fails unless it ends in a verdict, `klayout-lvs`, `model-ranges`, which writes the size tables from the model cards, `bias-resistor-table` and `bias-corner-table`, which write the bias reference's tables, `opamp-estimates`, which prints the estimates of a sizes file, `opamp-corner-estimates`, which prints them at corners of the sizing's bounds, `quad-least-l`, which builds the quad pair at every 5 nm step of L, `device-tables`, which sweeps the sizing's device tables, and `sizing-note`, which writes the sizing notes |
