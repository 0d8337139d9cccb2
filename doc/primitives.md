# SKY130 primitives

The first primitives are a MOS array and the ratioed mirror built on it. Every unit of an array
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

Below each row run the met2 rails of the source and drain nets, and above it the rails of the gate
nets, one rail for each net at a 0.4 um pitch. Each source or drain strip runs down on met1 to its
own rail and each gate stub up to its own, with a via there. Every wire runs on 85 nm past its via,
so that two adjacent edges enclose it by via.5a and m2.5. A net with more than one rail (the
mirror's `in`, which is both the diode's drain and every gate) is joined by a met1 spine to the
right of the array. Dummy units have their gate, source and drain tied together on li1 and run on
li1 to the guard ring, so LVS sees them as shorted devices and drops them.

The guard ring is 0.41 um of tap with one row of licons and mcons, on tap, li1 and met1, 0.4 um
outside everything else. An NMOS array gets a ptap ring and a PMOS array an ntap ring inside an
n-well that covers the whole cell.

## Devices

The kit also draws a device of several fingers on one diffusion, with source and drain columns
alternating from the left and every gate joined by the poly bar. `onepair mos` places one such
device in its guard ring, with the source rail nearest the device and the drain rail below it,
and pins d, g, s and b.

## Mirror

Unit A is the diode and B, C, ... are the outputs. For the README's 1:4 ABBA mirror the row is
`.BBABB.` (dots are dummies), and the met2 rails below it carry out, in and s.

The results below are from `signoff run signoff/prims_sky130.toml` at commit be85337, in a fresh
clone by `.ci/run`, with wiring resistance and capacitance extracted (parasitics "rc").

| Cell | Command line | Area (um2) | Wiring (fF) |
|---|---|---|---|
| mirror | `mirror --ratio 1:4 --w 2 --l 1 --pattern ABBA --dummies 1` | 96.8 | 13.5 |
| mirror_load | `mirror --device pmos --ratio 1:1 --w 4 --l 2 --pattern ABBA --dummies 1` | 175.8 | 42.0 |
| mirror_min | `mirror --ratio 1:3 --w 0.42 --l 0.15 --pattern ABBB/BBBA --dummies 2` | 86.5 | 14.1 |
| mirror_three | `mirror --ratio 1:4:12 --w 1 --l 0.5 --pattern ABAB --dummies 0` | 144.4 | 27.3 |
| nmos_multifinger | `mos --device nmos --w 2 --l 0.5 --fingers 4` | 29.9 | 4.4 |
| pmos_multifinger | `mos --device pmos --w 0.42 --l 0.15 --fingers 3` | 15.4 | 4.7 |

All six pass drc (KLayout and Magic), lvs and pex. Only `mirror` has a bench.

| Row | tt | slow | fast | Limit |
|---|---|---|---|---|
| mirror_ratio (%) | -0.019 | -0.016 | -0.023 | -1 to 1 |
| mirror_ratio_mismatch (%, 40 samples at tt) | -9.09 to 8.70 | | | -1 to 1 (stretch) |

The systematic error comes from the wiring resistance alone, because every unit is drawn alike.
Mismatch is another matter. With 2 um2 of gate in each finger, the 40 samples give a mean of
-0.2 % and a standard deviation of about 3 %, so the README mirror misses the ratio limit by far
once mismatch is counted. The locked `mirror_ratio` row judges the systematic error only, and the
mismatch row is our own stretch row that prints the spread. A mirror that must hold its ratio
under mismatch needs more gate area in each unit.
