# Hand equations against ngspice

The sizing search will rate each op-amp point with hand equations, so the equations are built first and held against ngspice on points that the benches can run. `onepair.sizing.equations` takes a sizes file's op-amp (the same `Opamp` object that writes the netlist, so the equations see the fingers that the layout will draw) and gives every figure of the locked rows at tt, slow, fast, fast_hot and the slow-cold crossing. Every gm, gds and capacitance comes from device tables that ngspice sweeps, every current is scaled by the reference's factor at the corner, and the node voltages are solved at each corner. `onepair size --kit K --compare SIZES` runs a point through the op-amp benches with `signoff sim --schematic` and prints both sets of figures side by side. The sizing notes of each kit (`doc/sizing_sky130.md`, `doc/sizing_sg13g2.md`) hold those tables for four points a kit.

## Device tables

`scripts/device-tables` sweeps one finger of each device at the finger width that the builder draws for wide devices (8 um on SKY130, 5 um on SG13G2) and writes one table a kit into `onepair/sizing/tables/`. The sweep runs at every corner of the bias table (tt, slow, fast, fast_hot and slow_cold, each with its process and temperature).

| Kit | Device | L (um) | VSB (V) | VGS (V) | VDS (V) |
|---|---|---|---|---|---|
| SKY130 | `nfet_01v8`, `nfet_01v8_lvt` | 0.5 to 4, 7 points | 0, 0.25, 0.5, 0.75 | 0.05 to 1.5 in 50 mV | 12 points from 0.05 to 2.0 |
| SKY130 | `pfet_01v8` | 0.15 to 4, 10 points | 0 | 0.05 to 1.5 in 50 mV | 12 points from 0.05 to 2.0 |
| SG13G2 | `sg13_lv_nmos` | 0.5 to 10, 10 points | 0, 0.15, 0.3, 0.45, 0.6 | 0 to 1.1 in 50 mV | 11 points from 0.05 to 1.35 |
| SG13G2 | `sg13_lv_pmos` | 0.13 to 10, 13 points | 0 | 0 to 1.1 in 50 mV | 11 points from 0.05 to 1.35 |
| SG13G2 | `sg13_lv_nmos` at W 0.3 um | 0.5 to 10, 10 points | 0 | 0 to 1.1 in 50 mV | 11 points from 0.05 to 1.35 |

The narrow SG13G2 entry is the reference's cascode diode, whose W of 0.3 um moves its threshold far enough to matter: read from the 5 um table, M7's saturation margin came out 22 mV low at slow.

Each bias point gives the current, the saturation voltage of the model, and the terminal admittances of three copies of the finger, excited at the gate, the drain and the bulk. gm, gmb and gds are the real parts at 1 Hz, and Cgg, Cgd, Cgb, Cdd and the phase of y21 are read at 10 MHz, near the op-amp's unity-gain frequency. The capacitances include overlap and junction, which BSIM4's instance parameters in ngspice leave out. The tables hold 10.5 MB (SG13G2) and 14.1 MB (SKY130), well over the 2 MB that could be committed, so `make tables` builds them. With six runs at once on six cores the two kits took 66 s together. An operating point that the equations keep must lie inside the table's VGS, VSB and VDS (a VDS under 50 mV counts as inside), so a point that only the table's edge could give fails instead of taking the edge's values.

The reader interpolates in log L, linearly in VSB and VDS, and with Catmull-Rom cubics in VGS. It works on the log of the current, gm and gmb as ratios to the current, and gds as the log of that ratio, since gds falls by a decade within 0.2 V as a device leaves triode. Below the least VDS of 50 mV the current falls to zero as 1 - exp(-VDS/UT). `tests/test_device_tables.py` holds one table point of every device against a direct operating point and AC run (within 1 % for the current, the capacitances and the phase, 2 % for the conductances), one point between grid values (5 %, and 12 % for gds and the phase), and gm/ID under q/kT at every point of both tables.

The same script writes two small tables. The mismatch table holds the spread of VGS over 200 diodes at tt at two current densities for four or five lengths, and the Pelgrom coefficients fitted to it (A_VT of 3.1 to 3.4 mV um for the SKY130 NMOS, 5.0 for its lvt device, 5.3 for its PMOS, 3.8 and 2.3 for the SG13G2 NMOS and PMOS). The passives table holds the op-amp's resistor and MIM unit at every corner against their hand values.

## Equations

The op-amp is taken as the follower of the benches with its input at VDD/2. At each corner the reference current is Ibias times the factor of the bias table (`onepair/blocks/data/bias_corners_KIT.csv`), and `tests/test_sizing_reference.py` holds that product within 10 % of the ref bench on the reference's schematic at 2, 4 and 10 uA on both kits and at 20 uA on SG13G2. On SKY130 at 20 uA the factor measured at 4 uA misses by +20.3 % at fast_hot and -11.7 % at slow_cold, which the test keeps as two listed misses.

| Quantity | Equation |
|---|---|
| M8, M7 | VGS8 from the table as a diode at the reference current, I7 from M7's table at VGS8 and its own VDS. On SG13G2 the cascode's source is solved so that M7 and M7c carry the same current, with M7c's gate on the narrow diode. |
| M6 | VSG6 at which M6 carries I7 with its drain at VDD/2, so stage1 sits at VDD - VSG6 |
| first stage | the tail node, the mirror node and the systematic offset solved together, so that M5's current is split between M1 and M2 and M4 matches M2 at stage1's voltage |
| dc_gain_db | Gm / (gds2 + gds4) times gm6 / (gds6 + gout), gout being gds7 or, on SG13G2, gds7 gds7c / (gm7c + gmb7c + gds7c + gds7). Gm is M2's gm plus M1's through the mirror, whose node loses the share (gds1 + gds3) / gm3 of it, halved. |
| loop | the Miller stage's cubic 1 + a1 s + a2 s^2 + a3 s^3 with Cc and Rz, solved exactly; its roots approach the Miller pole, gm6 Cc / (C1 C2 + Cc (C1 + C2)) and 1/(Rz C1) while they lie apart. The zero 1/(Cc (1/gm6 - Rz)). The mirror's half of the signal through gm3 / Cm and M4's own transit phase, which without that phase is the pole with its zero at twice it. The transit phases of M1 and M6 from the y21 column, tan(phase) growing with frequency. |
| C1, C2, Cm | C1 is M6's gate less its gate-drain part (which joins Cc) and the drains of M2 and M4. C2 is the 2 pF load, the drains of M6 and the sink and M1's gate, whose gate-source part is charged only by the share of the signal that the tail does not follow. Cm is the gates of M3 and M4 and the drains of M3 and M1. |
| gbw_mhz | A0 times the Miller pole |
| sr_v_us | the slower edge, averaged over the bench's window from 0.35 VDD to 0.65 VDD. At each output level the tail node is solved with the conducting half of the pair at its gate voltage (3 VDD/4 rising, the output falling), the pair steers tanh(dV gm/ID / 2) of it into Cc, and on the falling edge the rate is at most I7 / (Cc + C2), where M6 turns off. |
| headroom | the output at which the open-loop gain of both stages, solved at each output level in 5 mV steps, falls 6 dB below its value at VDD/2 |
| vos | the systematic offset, plus and minus three sigma of the pair's and the load's VGS spread, the load's scaled by (gm3/gm1)^2, each device's spread holding its threshold and current-factor terms |
| psrr_10k_db, cmrr_db | nodal analysis of the small-signal network (tail, mirror, stage1, zero, out and the sink), every MOS as its gm, gmb, gds and table capacitances, at 10 kHz with VDD driven in the follower and at 10 Hz open loop with the inputs driven differentially and in common |
| idd_ua | 3.25 times the reference current (3.5 on SG13G2, with the cascode leg), plus I5 and I7 |
| area_um2 | W L of every MOS of the netlist, dummies and the reference included, plus Cc at the kit's MIM density |

## Agreement

The sizing notes compare four points a kit at five corners. The tolerances are 10 % for the UGF, GBW and slew rate, 3 dB for the gain, 5 deg for the phase margin, and 5 % for the supply current, I5, I7 and the drains of the pair. The worst differences over all points and corners are below.

| Figure | SKY130 | SG13G2 |
|---|---|---|
| dc_gain_db | -0.51 dB | -0.76 dB |
| ugf_mhz | -7.3 % (M6 W 96 L 2, fast) | -6.0 % (load W 40 L 4, fast_hot) |
| pm_deg | -2.3 deg | +2.8 deg |
| gbw_mhz | -1.5 % | -0.6 % |
| idd_ua | -2.0 % | -2.3 % |
| i5_ua, i7_ua | -0.9 % | -1.1 % |
| vmirror_v, vstage1_v | 1.9 mV | 0.8 mV |
| sr_v_us | -37.0 % (load W 40 L 4, slow_cold) | +18.9 % (load W 40 L 4, fast_hot) |
| psrr_10k_db | -2.0 dB | -3.0 dB |
| cmrr_db | -1.7 dB | -1.9 dB |
| headroom_high_v, headroom_low_v | +19 mV | -52 mV (low, load W 40 L 4, slow_cold) |
| m7_sat_margin_mv, m7c_sat_margin_mv | | -4.3 mV |

Only the slew rate misses its tolerance: 5 of the 200 toleranced figures on SKY130 and 8 of 200 on SG13G2. The offset's three-sigma ends differ by up to 1.3 mV from the row's 40 samples, about the scatter that 40 samples leave (study "Offset of the op-amp under mismatch").

## Misses

The misses are all in the slew rate, where the equations hold each edge as a sequence of static operating points. Three of the five groups below were traced to a cause in a transient of the edge; two were not looked into.

| Kit | Where | Equations against ngspice | Cause |
|---|---|---|---|
| SKY130 | slow_cold, every point but the lvt pair | 3.17 V/us against 4.43 to 5.05 | On the falling edge the tail node falls with the output, and near 0.35 VDD M5 has only a few mV left. In the transient of the base point the tail node sits at 10 mV when the output passes 0.61 V, where the equations put it at 6 mV, and the tail current depends steeply on it there, so the equations give 1.3 V/us at that level against 2.8 V/us in the transient. With the lvt pair the tail keeps more voltage and the figure is met (5.37 against 5.50 V/us). |
| SKY130 | fast_hot, load W 40 L 4 and M6 W 96 L 2 | 16.7 V/us against 14.4 and 14.8 | The falling edge, where the tail current over Cc and M7's current over Cc and the load lie within 10 % of each other. The bench reads less than either limit, and the equations take the smaller. Not looked into further. |
| SG13G2 | slow, base (+16.5 %) and pair W 20 L 2 (+10.5 %) | 9.0 V/us against 7.7 (base) | The rising edge ends with M2's drain in triode. In the transient of the base point at slow the output approaches 3 VDD/4 with a time constant of about 42 ns, three times that of the loop's bandwidth, while the tail sits at 0.43 V and stage1 at 0.47 V. Taking gm/ID of M2 at its triode bias during the edge instead overcorrected (5.6 against 7.7 V/us at slow, 12.4 against 16.7 at fast_hot), and was not kept. |
| SG13G2 | load W 40 L 4 at tt, slow, fast and fast_hot (+11.3 to +18.9 %) | 9.7 V/us against 8.7 at tt | Both edges are slower than the equations give. The likely cause is the recharge of the mirror node's 2.5 pF at the end of each edge, which the equations do not hold; it was not simulated apart. |
| SG13G2 | fast, M6 W 96 L 2 (+10.5 %) and pair W 20 L 2 (+11.1 %) | 10.3 V/us against 9.3 | The falling edge. Not looked into. |

The CI test `tests/test_sizing_equations.py` runs the loop, op and slew benches on the base points at tt on SKY130 and at tt and slow on SG13G2 and holds every toleranced figure to its tolerance. The slew rate of SG13G2 at slow is its listed miss.

## What shaped the equations

The first form of the equations, with the closed forms of the poles, the pair's transit phase alone and a GBW of gm1/Cc, missed in four places, each of which the notes' points showed and the equations now hold.

| Finding | Figures before | Change |
|---|---|---|
| M6 W 96 L 2 on SKY130 puts 0.97 pF on stage1, which brings p2 (17 MHz) and p_rz (42 MHz) within a factor of 3 | UGF -29 %, PM -7 to -11 deg | the cubic is solved exactly; 1/(Rz C1) alone put the third pole at half its place |
| the same point's M6 has a transit phase of -2.5 deg at 10 MHz, and the load W 40 L 4 point's M4 one of -10.4 deg | PM +5 to +9 deg after the cubic | the transit phases of M6 and of M4 (on the mirrored half) |
| the mirror node's own conductances take (gds1 + gds3) / gm3 of M1's current, 7 % on SG13G2 | GBW +8.6 % (tt) and +10.7 % (slow) on SG13G2 | Gm through the mirror, and the Miller pole with both stages' resistances |
| PSRR from a two-node model with the pair's sources held | SG13G2 10 dB under ngspice | nodal analysis of the whole small-signal network; the study's rows now lie within 3 dB |

A nodal solution of the second stage alone (stage1, zero and out, with the tables' values) agreed with a current injected at stage1 in ngspice within 0.4 deg at 1 to 21 MHz on both base points, which showed that the tables' values were right and the closed forms were not.

## Not covered

The tables are swept at the widest finger. A device narrower than that, such as the SKY130 load of W 16 in two fingers of 8 um, is read at its own width only because the widest finger is its width; a point with fingers of 4 to 5 um is read at 8 or 5 um, and only the cascode diode has its own narrow sweep. The PSRR leaves out the reference's own response to the supply, the offset leaves out the second stage's mismatch, and the offset is compared at tt alone, where the row samples it. The equations were compared only at schematic level.

## Runs

The points were run at commit 46b27bf from the root of a clone with `make all` run first, four points at a time with two cores each:

```
onepair size --kit sky130 --compare cells/opamp_base_sky130.toml -j 2 -o build/size/opamp_base_sky130.md
onepair size --kit sky130 --compare cells/points/opamp_load_w40_l4_sky130.toml -j 2 -o build/size/opamp_load_w40_l4_sky130.md
onepair size --kit sky130 --compare cells/points/opamp_driver_w96_l2_sky130.toml -j 2 -o build/size/opamp_driver_w96_l2_sky130.md
onepair size --kit sky130 --compare cells/points/opamp_pair_lvt_sky130.toml -j 2 -o build/size/opamp_pair_lvt_sky130.md
onepair size --kit ihp-sg13g2 --compare cells/opamp_base_sg13g2.toml -j 2 -o build/size/opamp_base_sg13g2.md
onepair size --kit ihp-sg13g2 --compare cells/points/opamp_load_w40_l4_sg13g2.toml -j 2 -o build/size/opamp_load_w40_l4_sg13g2.md
onepair size --kit ihp-sg13g2 --compare cells/points/opamp_driver_w96_l2_sg13g2.toml -j 2 -o build/size/opamp_driver_w96_l2_sg13g2.md
onepair size --kit ihp-sg13g2 --compare cells/points/opamp_pair_w20_l2_sg13g2.toml -j 2 -o build/size/opamp_pair_w20_l2_sg13g2.md
scripts/sizing-note --kit sky130
scripts/sizing-note --kit ihp-sg13g2
```

The notes name the commit of the equations that they print. The worst differences above were read from the same run folders with `onepair.sizing.compare`. The transients of the slew edges (tail and stage1 voltages at slow and slow-cold) and the nodal check of the second stage were scratch decks on the same netlists at tt and at those corners, which are not kept.
