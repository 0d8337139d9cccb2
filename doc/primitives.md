# Primitives

The primitives are drawn from one source on SKY130 and on IHP SG13G2. The sections up to Faults
describe them on SKY130, and the SG13G2 section says what the second kit changes. The first
primitives are a MOS array and the ratioed mirror built on it. Every unit of an array
is one finger of one device, drawn as its own diffusion island with the source contact column on
one side and the drain column on the other. Units are placed in rows at a pitch of the island
width plus the diff spacing (difftap.3), so each finger sees the same surroundings whatever its
neighbours are. Units in the right half of a row are mirrored, which keeps a mirror-symmetric
pattern symmetric in its source and drain sides too.

## Unit

| Feature | Drawn as | Rule |
|---|---|---|
| source and drain length | 0.285 um (contact to gate, contact, diff overlap) | licon.11, licon.1, licon.5c |
| gate end cap | 0.13 um below the diffusion | poly.8 |
| gate contact | poly bar 0.2 um above the diffusion, licons in npc | licon.8a, licon.15 |
| contact columns | licon at 0.34 um pitch, mcon at 0.36 um pitch on li1 | licon.2, ct.2 |
| terminals | met1, 0.26 um wide so that a via lands on them | via.4a |

## Wiring

Every wire is drawn by the router (`onepair.route`). Each routing layer has tracks at a pitch of
its minimum width plus its minimum spacing from the rule table (0.28 um on met1 and met2, 0.6 um
on met3 and met4) and a preferred direction (met1 and met3 vertical, met2 and met4 horizontal).
A via stack joins any two routing layers from li1 to met4, with each cut and its enclosures taken
from the kit's via table, and a landing between two cuts grown to the layer's area rule. A net
given more than 100 uA is drawn at twice the minimum width.

A via landing is 0.26 um wide on met1 and up to 0.28 um on met2, so it reaches past a 0.14 um
wire into the next track. The router therefore lays minimum-width wires in pairs on adjacent
tracks, with each cut moved off the track centre so that its landing grows away from the other
wire. The two wires of a pair face each other at exactly the spacing rule, and pairs are kept
apart by one empty track. The router records every shape with its net, and the cell fails to
build when two nets on one layer come closer than the spacing rule.

In a MOS array the source and drain nets of each row run on met2 tracks below it and the gate nets
on met2 tracks above it. Each source or drain strip drops on met1 to its own track and each gate
bar rises to its own, with a via there. A net that has tracks in more than one place (the mirror's
`in`, which is both the diode's drain and every gate, or every net of a two-row pair) is joined by
a met1 spine on a track to the right of the array. Pins are labelled on the first met2 track of
each net. Dummy units have their gate, source and drain tied together on li1 and run on li1 to
the guard ring, so they are shorted devices. The schematic lists them with all four terminals on
the body, because the SG13G2 kit's KLayout LVS keeps such a device.

The guard ring is 0.41 um of tap with one row of licons and mcons, on tap, li1 and met1, 0.4 um
outside everything else. An NMOS array gets a ptap ring and a PMOS array an ntap ring inside an
n-well that covers the whole cell.

## Devices

The kit also draws a device of several fingers on one diffusion, with source and drain columns
alternating from the left and every gate joined by the poly bar. `onepair mos` places one such
device in its guard ring, with the source track nearest the device and the drain track below it,
and pins d, g, s and b.

## Mirror

Unit A is the diode and B, C, ... are the outputs. For the README's 1:4 ABBA mirror the row is
`.BBABB.` (dots are dummies).

## Pair

The README's pair has 4 fingers of W 8 um and L 1 um in each device, 32 um2 of gate, in the
cross-quad `AABB/BBAA` with a dummy at both ends of each row. Both centroids sit at the centre of
the array. The one-row form (`ABABBABA` for 4 fingers) is centred in x alone, because it has one
row. An odd finger count has no common-centroid arrangement in either form and is refused.

The quad has a least L. Each gate of the lower row rises on met1 to the top gate track above that
row, and each drain of the upper row drops on met1 to the first track below it. The two landings
sit in the same column, 0.1 um apart vertically (0.12 um on SG13G2). As L shrinks the two landings close in from the
side, and below the least L their corners come closer than m1.2 (M1.b on SG13G2). `Pair` refuses
such a quad before drawing, with one line that names the least L. It finds that L from the unit
as the kit draws it and from the router's own channels and via landings, so it follows the rule
table. The least L is 0.435 um on SKY130 and 0.305 um on SG13G2, where a finger narrower than its
contact pad (0.3 um, Cnt.a plus twice Cnt.c) moves the drain outwards and 0.245 um is enough. The
one-row pair has no such limit and builds at each kit's least L.

`scripts/quad-least-l` at commit 7714db7 built the quad's array at every L on the 5 nm grid from
the kit's least L to 1 um (4 um for the README's pair), for both devices, W from the kit's least
to 100 um (10 um on SG13G2), 2 to 8 fingers and 0 to 2 dummies, with our own devices and the
SG13_dev PCells. In all 100 cases the least L that routed was the least L that `Pair` accepted,
and no longer L failed to route. The PCells refuse W 0.295 um, which is off their 10 nm step for
narrow fingers.

The offset bench (`benches/pair.sp`) draws a 16 uA tail from the common source, holds both drains
0.6 V below the supply and the first gate at half the supply, and drives the second gate through
a high-gain loop until both drains carry the same current. `vos_mv` is the second gate's voltage
above the first. As a check of its sense, the schematic with one finger of device B deleted gave
+13.5 mV at tt (`signoff sim signoff/prims_sky130.toml pair --corner tt --schematic --samples 0`
at commit 9b12020, on a copy of the built schematic with `XB4` removed). In closed form the 4:3 width step needs n UT ln(4/3) = 9.7 mV in weak
inversion (n = 1.3) and more in moderate inversion, where this pair works.

## Capacitor array

Each unit is a square `sky130_fd_pr__cap_mim_m3_1`, capm over its met3 bottom plate with 0.14 um
of met3 around it (capm.3), and a met4 top plate joined to it by a via3 array held 0.14 um inside
the capm edge (capm.4). The kit's card gives C = 2.0 fF/um2 (w + 0.15 um)(l + 0.15 um) at tt, so
the README's 100 fF unit is 6.92 um square (99.97 fF). Units sit 1.55 um apart in x and 0.95 um
in y, wide enough for the met4 tracks and the wide-metal spacing beside the plates (m4.5a, m4.5b).
One met3 sheet under the whole array is the common bottom plate `bot`.

The unit's side is always an even number of grid steps (a multiple of 10 nm on both kits). The
fingers, the stubs of the nested tracks and the dummy ties all meet a plate at its centre, which
falls on a half step when the side is odd, and the kit's DRC then flags the wiring (x.1b on met4
and via3 on SKY130, the Offgrid rules on TopMetal1 and TopVia1 on SG13G2). Coarser sides cost some
accuracy. Midway between the two smallest plates the card's formula misses the unit by 0.87 % on
SKY130 (1 and 1.01 um) and by 0.83 % on SG13G2 (1.15 and 1.16 um), and larger plates come closer,
so the 1 % of `--unit` holds everywhere (`test_tolerance_holds_between_the_two_smallest_plates` in
`tests/test_caparray.py`). On SG13G2 the smallest plate is therefore 1.15 um (2.17 fF), one step
over the 1.145 um square that MIM.f allows. The 50 and 100 fF units already had even sides, and
the Makefile's arrays at those units came out shape for shape the same as before.

For 4:4 the core is ABBA over BAAB with a ring of 16 dummies around it. Group A is wired from a
bus below the core, each unit through a met4 finger in the column gap on its left, and group B
from a bus above, through the gap on its right. A half turn about the centre maps every A unit
with its finger and bus onto a B unit with its finger and bus, so the extracted wiring is the
same for both plates. The dummy top plates are tied outwards to the sheet, which keeps their
edges and neighbours like those of the core units.

The ratio bench (`benches/caparray.sp`) drives `bot` with 1 V at 1 MHz, holds both top plates at
ground through voltage sources, and takes each plate's capacitance from the imaginary part of its
current. Coupling between the two top plates carries no current, because both sit at ground.

| Figure | Group A | Group B |
|---|---|---|
| hand, 4 x 2.0 fF/um2 x (6.92 um + 0.15 um)^2 | 399.9 fF | 399.9 fF |
| schematic at tt | 399.88 fF | 399.88 fF |
| extracted at tt | 428.24 fF | 428.24 fF |

The schematic row is from `pytest -s -k hand_figure tests/test_caparray.py` at commit 6e3c320,
and the extracted row from the `.ci/run` of the Results section.

The 28.36 fF between the last two rows is the extracted met4 wiring over the met3 sheet, four
pieces of 7.09 fF for each plate.

Other counts are placed as follows. Two unequal or smaller even groups are spread about the
centre with each row's half-turn image in the same group (2:2 gives AB over BA), so the centroids
still agree but the wiring is no longer the half-turn image of the other group's. Three or more
groups share one mirror-symmetric row (2:4:2 gives ABBCCBBA) with nested tracks below it. Odd
counts of two groups, and more than one odd group among three or more, have no common centroid
and are refused rather than doubled, because doubling would double the capacitance asked for.

## Resistor

`onepair resistor` draws `sky130_fd_pr__res_high_po` at one of its fixed widths. The body is
POLYRES under RPM, and each head holds the licon count that its width needs (rpm.1g to rpm.1k).
L is the POLYRES length between the heads as Magic reads it, at least 0.51 um. The device sits in
a ptap ring, and its pins are p and n on the heads and b on the ring.

The kit test simulates the README's W 0.69 um L 10 um resistor at tt. The card's sheet resistance
of 325 ohm/sq over 14.49 squares and one head of 345.8 ohm/sq over 1 um by W + 0.156 um give
5118.9 ohm in closed form, and ngspice gives 5235.4 ohm at 27 C (2.3 % above), 5097.8 ohm at -40 C
and 5532.1 ohm at 125 C (`pytest -s -k value_over_temperature tests/test_resistor.py` at commit
6e3c320). We use this resistor and not `res_xhigh_po`, because ngspice 45 keeps
the latter flat over temperature although its card declares a negative coefficient.

## Checks

The centroid check extracts every MOS finger of a built GDS with KLayout, groups the fingers into
devices by gate and drain net, and compares the area-weighted gate centroids of every two devices
of the same type and finger size that share a source. It fails when they differ by more than one
grid step (5 nm) in x or y. On `mirror_three` (ABAB, 1:4:12, unit string `CCBCCCBCACCBCCCBC`) it
reports `out1` 0.6700 um right of `in` (`make check` in `.ci/run` at commit 9b12020). From the unit string, B's units sit at 8.5 unit pitches and A's at 8.0
from the left, and the pitch is 1.34 um (a 1.07 um island plus difftap.3), so the offset is
0.5 x 1.34 = 0.67 um. ABAB asks for plain interdigitation, so this failure is expected, and
`make check` requires it.

The grid check flattens the cell and fails on the first vertex of any box, polygon or path
outline that is not a multiple of the kit's grid (5 nm), naming its layer and place. Labels are
left out, since no mask carries them. It looks at every shape before merging, so it is stricter
than the kit's deck, which checks merged outlines. On the unfixed 80 fF array it also flagged the
met3 landings of the dummy ties, which lie inside the bottom sheet, where the deck flagged only
via3 and met4. `make check` runs it on every cell of both kits.

The ring check takes every closed loop of tap and checks that licon, li1, mcon and met1 also close
over it around the same gates. A row of cuts counts as closed when no two neighbouring cuts are
farther apart than twice the cut width plus the cut spacing, so one missing licon passes but one
missing mcon (0.55 um gap against 0.53 um) fails. A gate outside every closed loop fails.

| Cell | Centroid | Ring |
|---|---|---|
| mirror, pair, mirror_load, mirror_min | pass, offsets 0 | pass |
| mirror_three | fails by design (ABAB) | pass |
| nmos_multifinger, pmos_multifinger | not run, one device | pass |

## Faults

| Fault | Patch | Caught by |
|---|---|---|
| quad_finger_swap | the last A and first B of the pair's first row trade places | the centroid check on `pair` |
| ring_gap | the right segment of every guard ring is left out | the ring check (`make check`) |
| router_spacing | the router takes 40 nm off every spacing rule | drc (m2.2 on `mirror`) |

## SG13G2

On SG13G2 every primitive, the router and the checks run unchanged. The kit module
(`onepair/kits/sg13g2.py`) holds the layer map, one rule table named as in the SG13G2 layout
rules, the routing and via tables and the device drawing, and the primitives ask it for layers and
rules by their part in a cell. The differences are these.

| Part | SKY130 | SG13G2 |
|---|---|---|
| device terminals, dummy ties | met1, li1 | Metal1, Metal1 |
| spine joining a net's tracks | met1 | Metal3 |
| guard ring | tap, licon, li1, mcon, met1 | Activ, Cont, Metal1, 0.3 um wide |
| MOS | `sky130_fd_pr__nfet_01v8`, `pfet_01v8` | `sg13_lv_nmos`, `sg13_lv_pmos` |
| MIM plates | met3 under met4 | Metal5 under TopMetal1 |
| resistor | `res_high_po` at fixed widths | `rppd`, any width from 0.5 um (Rppd.a) |
| sizes in the schematic | um without a suffix | um with a `u` suffix |

Our own MOS is one Activ with Cont columns on Metal1 between the gates and a GatPoly bar above,
contacted on Metal1. A finger narrower than a contact with its enclosure (0.3 um) gets square
Activ pads under its contacts, kept Gat.d (0.07 um) from the gate. The kit's SG13_dev PCells can
be placed instead with `--devices pcell`, and `doc/sg13g2_devices.md` compares the two drawings
size by size. `cap_cmim` keeps its top plate 0.35 um inside the MIM, as the PCell does at its
default size. The smallest one is 1.14 by 1.145 um (MIM.a and MIM.f), where the TopMetal1 plate is
held at its 1.64 um minimum width (TM1.a).

The README's 100 fF unit is 8.11 um square on SG13G2 (99.95 fF from the card's 1.5 fF/um2 and
0.04 fF/um). TopMetal1 needs 1.64 um between plates (TM1.b), more than the MIM space, so in an array
of three or more groups the dummy rows stand as far from the units as the columns do. The pair bench closes its loop through a source whose output is held within 0.2 V of
the first gate. Without that bound 36 of 40 SG13G2 mismatch samples settled on a second solution with
the tail at 53 uA, and the bound changes nothing at SKY130 (the offsets were the same to 0.01 mV).

The kit test compares two devices with closed-form values from the cards. A `cap_cmim` of 7 by 7 um gives 74.620
fF in closed form and in ngspice. An `rppd` of W 0.5 um and L 10 um gives 5278.3 ohm in closed form (260 ohm/sq
over W + 6 nm, and 35 ohm um at each head) and 5218.1 ohm in ngspice, 1.1 % lower (`pytest -s
tests/test_sg13g2.py -k "against_ngspice or against_hand"` at commit 23a4e5b).

Besides centroid, ring and grid, `make test` runs two checks of our own on every SG13G2 cell, the
latch-up check (LU.b) and the wide-metal spacing check (M1.e, M1.f, Mn.e, Mn.f and TM2.bR), and
the kit's own KLayout LVS (`scripts/klayout-lvs`). The README gives their rules and exit codes.
Their tests draw cases just past and just inside every limit. The kit's DRC deck misses some of
those cases, which the tests list as misses: an N+ area whose far end lies out of reach of a tie
while its near end is within reach (LU.b), a space between two wide lines (M1.f, Mn.f, TM2.bR and
M1.e between two wide lines) and a notch inside one shape.

## Results

The results below are from `.ci/run` at commit 172b4d4 in a fresh clone with an empty HOME,
pinned to 2 cores, which took 67 s in all. `signoff run signoff/prims_sky130.toml` extracted
wiring resistance and capacitance (parasitics "rc") and ended in SIGNOFF PASS.

| Cell | Command line | Area (um2) | Wiring (fF) |
|---|---|---|---|
| mirror | `mirror --ratio 1:4 --w 2 --l 1 --pattern ABBA --dummies 1` | 99.3 | 10.2 |
| pair | `pair --w 8 --l 1 --fingers 4 --quad --ring ptap` | 368.7 | 44.0 |
| mirror_load | `mirror --device pmos --ratio 1:1 --w 4 --l 2 --pattern ABBA --dummies 1` | 181.8 | 38.1 |
| mirror_min | `mirror --ratio 1:3 --w 0.42 --l 0.15 --pattern ABBB/BBBA --dummies 2` | 94.6 | 10.7 |
| mirror_three | `mirror --ratio 1:4:12 --w 1 --l 0.5 --pattern ABAB --dummies 0` | 147.7 | 23.1 |
| nmos_multifinger | `mos --device nmos --w 2 --l 0.5 --fingers 4` | 30.4 | 4.2 |
| pmos_multifinger | `mos --device pmos --w 0.42 --l 0.15 --fingers 3` | 15.8 | 4.6 |
| caparray | `caparray --unit 100 --groups 4:4` | 1572.0 | 97.2 |
| resistor | `resistor --w 0.69 --l 10` | 49.2 | 1.5 |
| resistor_narrow | `resistor --w 0.35 --l 2` | 22.4 | 1.4 |

All ten pass drc (KLayout and Magic), lvs and pex, and the three faults are caught. The wiring
column is the sum of the extracted capacitors; for caparray it holds the dummies' wiring too.

| Row | tt | slow | fast | Limit |
|---|---|---|---|---|
| mirror_ratio (%) | -0.044 | -0.036 | -0.053 | -1 to 1 |
| pair_offset (mV, 40 samples at tt, 3 sigma) | -2.67 to 2.64 | | | -6 to 6 |
| caparray_ratio (%) | -6e-14 | -6e-14 | -9e-14 | -1 to 1 |
| mirror_ratio_mismatch (%, 40 samples at tt, 3 sigma) | -8.33 to 7.70 | | | -1 to 1 (stretch) |

Each plate of the capacitor array measures 428.24 fF at tt, 486.28 fF at slow and 374.75 fF at
fast, the same for A and B to six digits, so the ratio error is round-off. The capacitor row is
systematic only: no mismatch model of the MIM card is run.

The pair's 40 samples give a mean of -0.02 mV and a standard deviation of 0.89 mV. The mirror's
systematic error comes from the wiring resistance alone, because every unit is drawn alike.
Mismatch is another matter. With 2 um2 of gate in each finger the mirror's 40 samples spread by
about 2.7 % at one sigma, so the README mirror misses the ratio limit by far once mismatch is
counted. The locked `mirror_ratio` row judges the systematic error only, and the mismatch row is
our own stretch row that prints the spread. A mirror that must hold its ratio under mismatch
needs more gate area in each unit.

### SG13G2

These are from `.ci/run` at commit 3f11cc9 in a fresh clone with an empty HOME, pinned to 2 cores,
which took 4 min 31 s in all. `signoff run signoff/prims_sg13g2.toml` took 35 s of it and
`prims_sky130` 25 s, and both ended in SIGNOFF PASS with the same SKY130 figures as above. The
cells are built by the Makefile with `--kit ihp-sg13g2` into `build/sg13g2`.

| Cell | Command line | Area (um2) | Wiring (fF) |
|---|---|---|---|
| mirror | `mirror --ratio 1:4 --w 2 --l 1 --pattern ABBA --dummies 1` | 88.5 | 9.6 |
| pair | `pair --w 8 --l 1 --fingers 4 --quad --ring ptap` | 355.4 | 44.9 |
| mirror_load | `mirror --device pmos --ratio 1:1 --w 4 --l 2 --pattern ABBA --dummies 1` | 184.0 | 15.2 |
| caparray | `caparray --unit 100 --groups 4:4` | 4493.9 | 108.5 |
| caparray_three | `caparray --unit 50 --groups 2:4:2` | 2339.9 | 67.3 |
| resistor | `resistor --w 0.5 --l 10` | 28.1 | 1.9 |
| nmos | `mos --device nmos --w 2 --l 1 --fingers 2` | 21.8 | 2.4 |
| pmos | `mos --device pmos --w 2 --l 1 --fingers 2` | 29.1 | 3.0 |
| nmos_min | `mos --device nmos --w 0.15 --l 0.13 --fingers 4` | 14.9 | 2.3 |
| pmos_min | `mos --device pmos --w 0.15 --l 0.13 --fingers 3` | 18.5 | 2.2 |
| nmos_pcell | `mos --device nmos --w 2 --l 1 --fingers 2 --devices pcell` | 21.9 | 2.4 |
| pmos_pcell | `mos --device pmos --w 2 --l 1 --fingers 2 --devices pcell` | 29.2 | 3.0 |
| cmim | `mim --w 1.14 --l 1.145` | 5.5 | 0.7 |
| cmim_pcell | `mim --w 8 --l 8 --devices pcell` | 84.6 | 3.2 |

All fourteen pass drc (KLayout, with the kit's extra deck), lvs (Magic and Netgen) and pex, the
kit's KLayout LVS matches each of them, the latch-up and wide-spacing checks pass on each, and the
three faults are caught (`quad_finger_swap` by the centroid check, `ring_gap` by the ring check on
Activ and `router_spacing` by TM1.b on `caparray`).

| Row | tt | slow | fast | Limit |
|---|---|---|---|---|
| mirror_ratio (%) | -0.017 | -0.012 | -0.021 | -1 to 1 |
| pair_offset (mV, 40 samples at tt, 3 sigma) | -3.47 to 3.64 | | | -6 to 6 |
| caparray_ratio (%) | -9e-14 | -4e-14 | -4e-14 | -1 to 1 |
| mirror_ratio_mismatch (%, 40 samples at tt, 3 sigma) | -9.18 to 9.49 | | | -1 to 1 (stretch) |

Each plate of the capacitor array measures 423.05 fF at tt, 462.68 fF at slow and 383.50 fF at
fast. From the card, four 8.11 um units give 399.8 fF, so the extracted wiring adds 23.3 fF to each
plate. The pair's 40 samples give a mean of 0.08 mV and a standard deviation of 1.19 mV, and the
mirror's spread is 3.1 % at one sigma, a little wider than on SKY130 with the same gate area.

### Capacitor arrays at other units

Two arrays of 2:2 with one ring of dummies were added to the Makefile and to both primitives
configurations after the runs above. Their units are among those whose nearest square on the
5 nm grid has an odd side, which failed the kit's DRC before the sides were held to even steps.

| Cell | Command line | Unit side (um) | Unit (fF) | Area (um2) | Wiring (fF) |
|---|---|---|---|---|---|
| caparray_80 (SKY130) | `caparray --kit sky130 --unit 80 --groups 2:2 --dummies 1` | 6.17 | 79.88 | 855.7 | 45.9 |
| caparray_150 (SG13G2) | `caparray --kit ihp-sg13g2 --unit 150 --groups 2:2 --dummies 1` | 9.95 | 150.10 | 3802.5 | 73.0 |

Both pass drc, lvs and pex in `signoff run signoff/prims_sky130.toml -j 2` (23 s) and `signoff
run signoff/prims_sg13g2.toml -j 2` (36 s) at commit a123bb3, each of which ended in SIGNOFF PASS,
and the kit's KLayout LVS matches caparray_150. No bench measures them. The unit is the card's
value for the drawn side, and the wiring column is the sum of the extracted capacitors.
