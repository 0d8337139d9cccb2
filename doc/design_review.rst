Design review findings
======================

The design review of the Onepair architecture lists twenty cases (R1 to R20) in which the architecture as first written would have drawn, sized or passed something wrong, and a second reading of it found five more (S1 to S5). We keep them here under the names the review gave them, each with the case that fails, its severity, the fix now in the Onepair architecture and what covers it. Where nothing covers a finding yet, the entry names the step of the Onepair architecture (section Order of work) that will.

.. list-table:: Steps of the order of work
   :header-rows: 1
   :widths: 8 92

   * - Step
     - Contents
   * - 1
     - SKY130 kit and mirror
   * - 2
     - router, cross-quad pair and our own checks
   * - 3
     - capacitor array and resistor
   * - 4
     - SG13G2
   * - 5
     - bias reference
   * - 6
     - sizing
   * - 7
     - op-amp on SKY130
   * - 8
     - op-amp on SG13G2
   * - 9
     - views
   * - 10
     - crossings

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 14 32 8 26 20

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1 hot supply current
     - The reference current is proportional to absolute temperature over R. A SKY130 beta multiplier at 125 C with low R ran at 1.55 to 1.6 times its typical current, which would turn the first 90 uA budget into 140 to 144 uA and a front point at the search's 120 uA limit into about 190 uA. No corner of the first plan combined ff, high temperature and low R.
     - high
     - The locked corner ``fast_hot`` (ff, highest supply, 125 C, low R and C) applies to the op-amp and the reference on both kits. The typical budget is now about 80 uA.
     - Step 5 runs ``bias_K`` at ``fast_hot``. Steps 7 and 8 judge ``op.idd_ua`` below 150 uA at ``fast_hot`` in ``opamp_sky130`` and ``opamp_sg13g2``.
   * - R2 fixed Ibias in the search
     - The sizing equations held every current at its typical value at every corner, so the 20 % margins on current and GBW were taken against the wrong currents. At slow and cold the SKY130 GBW came out near 11 MHz where the equations gave 15 MHz.
     - high
     - At each corner the sizing scales every current by the reference's own factor, read from a committed table that the ref bench measures.
     - The sizing's equations (``onepair.sizing.equations``) scale every current by the factor of ``onepair/blocks/data/bias_corners_KIT.csv`` at each corner. ``tests/test_sizing_reference.py`` holds Ibias times that factor within 10 % of the ref bench on the reference's schematic at all five corners for 2, 4 and 10 uA on both kits and for 20 uA on SG13G2. On SKY130 at 20 uA the factor measured at 4 uA misses by +20.3 % at ``fast_hot`` and -11.7 % at slow-cold, which the test keeps as two listed misses, so the factor holds there up to about 10 uA. The sizing notes "Hand equations against ngspice on SKY130" and "Hand equations against ngspice on SG13G2" hold the equations against ngspice at slow-cold on four points a kit. In their sections Point: base the base points' UGF at slow-cold reads 10.29 against 10.60 MHz (SKY130) and 10.72 against 10.72 MHz (SG13G2).
   * - R3 resistor temperature coefficient
     - The ``res_xhigh_po`` card declares about -2.5e-3 per K, but ngspice 45 keeps it flat, so a reference built on it would look steadier over temperature than it is on silicon.
     - medium
     - SKY130 uses ``res_high_po``, whose positive coefficient ngspice does apply and which partly offsets the reference's PTAT rise.
     - ``tests/test_resistor.py`` simulates the drawn W 0.69 um L 10 um ``res_high_po`` at -40, 27 and 125 C and checks that its value rises, that its slope is within 25 % of the card's body coefficient, and that its value at 27 C is within 10 % of a hand value from the sheet and head resistance. The ref bench runs the reference on ``res_high_po`` at every corner of ``bias_sky130``, where the extracted cell's current reads +51.8 % at ``fast_hot`` and -30.6 % at slow-cold against its design current (R23).
   * - R4 two homes for M8
     - The op-amp drew M8 in a 1:4:12 array while the reference used M8 as its own diode, so the ``bias`` cell signed off alone was not the one inside the op-amp.
     - high
     - The reference keeps its own 1:4 NMOS pair and feeds M8 from a PMOS output leg. The ``bias`` cell signed off alone is the cell the op-amp places.
     - Step 5, where ``signoff run`` of ``bias_K`` passes LVS on that cell, and steps 7 and 8, where the op-amp places the same cell.
   * - R5 M7 outside the mirror
     - The search sets W7 and L7 freely, so a front row whose L7 differs from L8 cannot be drawn in one mirror. A W/L estimate of I7 also gave 4.5 times the unit current where 12 was planned.
     - medium
     - M7 is its own array with its gate on M8, and I7 comes from the device tables at M8's gate voltage.
     - The equations take I7 from M7's table at M8's gate voltage, through the cascode on SG13G2. ``tests/test_sizing_equations.py`` holds I5, I7 and the supply current of the base points within 5 % of the op bench at tt on SKY130 and at tt and slow on SG13G2, and over the eight points of the sizing notes at five corners I5 and I7 lie within 1.1 %. The test that builds front row N follows with the search (step 7).
   * - R6 wrapped phase
     - With Cc open the loop crosses 0 dB near 100 MHz at -208 deg of continuous phase. Wrapped, that reads +152 deg and 332 deg of margin, so the ``cc_open`` fault and a truly unstable op-amp would both pass.
     - high
     - The loop bench reads the continuous phase (``cph``), checks the phase at 10 Hz and fails its measure when the loop gain crosses 0 dB more than once.
     - The loop bench (``benches/loop.sp``) reads the loop gain by Middlebrook's double injection, takes the continuous phase, quits with status 1 when the phase at 10 Hz is more than 5 deg from zero and when the loop gain does not cross 0 dB exactly once. ``tests/test_opamp_loop.py`` runs the base points without Cc at tt, which read -30.4 deg at 59.7 MHz (SKY130) and -49.7 deg at 64.2 MHz (SG13G2), and compares the SKY130 base point at tt with a pole-zero model that the test computes from one operating point (dominant pole, second pole, the pole of Rz and C1, the zero, the load mirror's pole and zero), 14.73 MHz and 71.5 deg against the bench's 14.67 MHz and 71.4 deg. A case whose loop gain crosses 0 dB three times, and one with positive feedback, make the bench quit with status 1. The figures are those of the study "Loop gain of the op-amp", run at commit 34130e5. The ``cc_open`` fault on the layout follows in step 7.
   * - R7 tail fault that cannot fail
     - Halving the W of a shared 1:4:12 mirror scaled M5, M7 and M8 together, and the UGF only moved from 17.8 to 18.0 MHz. The supply-current row has only a maximum and a smaller tail draws less, so that row can never catch the fault.
     - high
     - The patch halves M5's W alone in the shared parameters, so schematic and layout change together and LVS still passes, and the fault is held to the ``ugf`` row. The sizing prints the faulted UGF at every corner.
     - The fault ``tail_half_width`` (``tests/faults/tail_half_width.patch``, M5 of two of M8's units instead of four) is in ``opamp_sky130`` and ``opamp_sg13g2`` and must fail ``spec:ugf/schematic`` until the layout exists. ``signoff run CONFIG --only faults`` catches it in both configurations, at 5.97 MHz (SKY130) and 6.59 MHz (SG13G2) at slow. On the schematics the faulted UGF reads 8.02 and 5.97 MHz at tt and slow on SKY130 (clean 14.67 and 11.13 MHz) and 8.73 and 6.59 MHz on SG13G2 (clean 14.33 and 10.80 MHz), and stays above 10 MHz at fast and fast_hot on both kits (study "Loop gain of the op-amp", run at commit 34130e5). The sizing will print the faulted UGF of its chosen row in step 6.
   * - R8 start-up that never lets go
     - On SG13G2 the running gate voltage of the reference's NMOS diode is 0.11 V at ff and 125 C, so a start-up that senses that node cannot turn off. The ``starts`` row still passes, because the final current includes the injected one.
     - medium
     - The start-up senses the reference current through a PMOS copy. The binding row ``startup_off`` holds the current left in the start-up path below 1 % of the reference.
     - The binding row ``startup_off`` holds the startup bench's ``i_off_pct`` at every corner of ``bias_sky130`` and ``bias_sg13g2`` on the extracted cells. The fault ``startup_held_on`` (``tests/faults/startup_held_on.patch``) deletes the sense mirror from the shared parts, so nothing pulls the start-up device's gate down and the weak pull-up holds the device on. It is in both configurations and must fail ``spec:startup_off``, and it does, at 62.3 to 74.5 % on SKY130 and 67.8 to 83.0 % on SG13G2 over the five corners. ``tests/test_bias_bench.py`` shows the same on the SKY130 schematic at tt.
   * - R9 odd counts in a mirror
     - 1:1 and 1:3 have no mirror-symmetric string in one row, so the Onepair architecture's own 1:1 load would miss its centroid check by a full unit pitch. ``--fingers 3 --quad`` asks for 1.5 fingers a quarter, and ratios such as 1:0 or 1:x had no defined result.
     - medium
     - Every count is doubled when more than one is odd. ``quad`` takes only an even finger count. Zero, negative and non-integer ratio entries are refused with an error that names the rule.
     - ``tests/test_patterns.py`` checks that 1:4 in the ABBA style gives ``BBABB``, that 1:1 gives ``ABBA``, and that 1:3 and 2:3 give a centroid difference of zero computed from the string. ``tests/test_cli.py`` checks that 1:0, 1:x, 1:, -1:4 and ``nokit`` exit with status 2 and leave no file. ``tests/test_pair.py`` and ``tests/test_cli.py`` check that a pair with 3, 1 or 0 fingers is refused with and without ``--quad``, and that ``--fingers 3 --quad`` exits with status 2 and leaves no file.
   * - R10 headroom case
     - The Onepair architecture first named SG13G2 at 1.08 V as the tightest headroom. SKY130 at 1.62 V, ss and -40 C is tighter and leaves the tail only 0.09 to 0.13 V.
     - medium
     - The Onepair architecture now names that case, gives each input device at least 32 um2 of gate and asks for a tail saturation voltage well under 0.1 V.
     - Step 10, with the slow-cold crossing of the loop bench on SKY130. S4 below adds the slew edge at the same crossing.
   * - R11 offset budget
     - Only the pair was counted. In a 200-sample SKY130 run the pair alone gave 2.3 mV at 3 sigma and a W 8 L 1 PMOS load raised it to 5.0 mV. A 40-sample estimate also scatters, so a true 5.0 mV reads above 6 mV for about one seed in ten.
     - medium
     - The offset equation carries the load and current-factor terms, each load device has at least 16 um2 of gate with L of at least 2 um, and the search keeps a 20 % margin.
     - The study "Offset of the op-amp under mismatch" ran ``signoff sim signoff/opamp_sky130.toml offset --schematic --samples 300`` on the SKY130 base point. It reads a mean of 1.63 mV and one sigma of 1.04 mV, so -1.49 to 4.75 mV at three sigma, against 1.50 mV and 1.21 mV (-2.12 to 5.13 mV) in the row's 40 samples, whose set is the highest of seven disjoint sets of 40 within the 300. SG13G2 reads -1.13 to 2.20 mV at 300 samples, and the study's runs were made at commit 34130e5. The sizing's offset equation gives -1.38 to 4.25 mV (SKY130) and -1.17 to 2.17 mV (SG13G2) on the base points (sizing notes "Hand equations against ngspice on SKY130" and "Hand equations against ngspice on SG13G2", sections Point: base). That is within 0.04 mV of the 300-sample ends on SG13G2, while on SKY130 the equation's upper end lies 0.50 mV under the 300 samples and 0.88 mV under the row's 40.
   * - R12 missing entry point
     - ``onepair signoff build/opamp_sky130.gds`` had no place in the Onepair architecture, and no command ran our own checks on a GDS.
     - medium
     - ``onepair signoff GDS`` runs our own checks on that GDS, then ``signoff run`` on the configuration that lists it, and exits with that command's status without reading its output.
     - Step 7, with tests on a missing GDS and on a ``ring_gap`` build, both of which must fail.
   * - R13 CI time of re-simulation
     - One SKY130 ngspice start takes about 4 s, so one front point through every bench with its Monte Carlo takes about 4 minutes, more than the whole build step of the CI budget.
     - medium
     - CI rebuilds the fronts from the equations and compares them with the committed CSV. The full re-simulation runs outside CI into a committed table, and one CI test compares a single point at the typical corner.
     - Step 6 for the split. The step times in the CI log are compared with the budget in the Onepair architecture (section CI) once all six configurations run, which is from step 8.
   * - R14 one-sided offset row
     - Found while the limits were written, after the review round. With only a maximum, the ``3sigma`` statistic judges the mean plus three standard deviations, so an op-amp with -3 mV of systematic offset and 1.5 mV of sigma reads 1.5 mV and passes while about a quarter of a percent of parts lie beyond -7.5 mV.
     - medium
     - The locked offset rows of the op-amp and the pair bound the signed offset from -6 mV to 6 mV.
     - Step 2 for the pair's offset bench. The op-amp's offset bench prints the signed offset, the output of the follower less its input. The project computes no statistic of its own, since only ``signoff`` judges the mean and three sigma, so ``tests/test_opamp_offset.py`` shows instead that the figure follows a source of +2 mV and -2 mV put in series with inp inside the op-amp (in both orders, within 0.1 mV) and moves the other way for the same source on inn.

Second review
-------------

A second reading of the Onepair architecture and the specification found five more cases. We number them S1 to S5.

.. list-table::
   :header-rows: 1
   :widths: 14 30 26 30

   * - Name
     - Failing case
     - Rule or fix
     - What was run and found
   * - S1 crossings on the shortest bench
     - The crossing study ran only the shortest bench of each block. The op-amp's ``op`` bench holds only a supply-current maximum and the reference's ``ref`` bench only a stretch row, so a tail that leaves saturation at SKY130 1.62 V, ss and -40 C would pass.
     - In step 10 every crossing runs the bench of every binding row on the extracted netlist, start-up included, and each crossing that a block misses is added as a corner.
     - Step 10 is not built yet. On the SKY130 base point's schematic, PSRR misses at every corner with VDD at 1.62 V, and the slew stretch row at slow and cold (S4); both are listed as pending.
   * - S2 final value from the same transient
     - The ``starts`` row takes its final value from the end of the same transient, so a reference stuck at 5 nA reaches 90 % of its own final value and passes.
     - In step 5 the final value comes from a separate operating point at the same corner, forced into the running state and checked against the design current. The transient must reach 90 % of that value.
     - Not built yet, and nothing was run.
   * - S3 start-up by the ramp alone
     - A 1 us supply ramp can start the reference through the capacitance of the PMOS gate line alone, so a reference whose start-up circuit does not work could still pass ``starts``.
     - Step 5 keeps the 1 us run and adds a 10 ms ramp at every corner. ``started`` is 1 only when both runs start.
     - We ran a bare SKY130 beta multiplier with no start-up circuit at tt and 27 C, with 0.1 pF on the gate line and an ideal 11 kOhm resistor. It carried 6.71 uA 100 us after the 1 us ramp and 6.69 uA 1 ms after the 10 ms ramp, which reached 90 % at 8.2 ms with the supply at 1.48 V. The case did not hold, because the slow ramp starts the bare core too. It follows that at this corner neither ramp shows whether the start-up circuit works. Other corners were not run.
   * - S4 cold falling slew edge
     - At SKY130 1.62 V, ss and -40 C the falling slew edge takes the output, which is the inverting input in the follower, from 1.053 V to 0.567 V. Near the end of the edge the NMOS pair lacks the VGS to carry the tail.
     - In steps 6 and 7 the low-threshold ``sky130_fd_pr__nfet_01v8_lvt`` is considered for M1 and M2, and the slew bench is simulated at that crossing before layout.
     - We ran one device of W 32 um and L 1 um (4 fingers of 8 um) at ss and -40 C with the drain at 1 V. ``nfet_01v8`` needs 0.643 V of VGS for 8 uA and 0.672 V for 16 uA, and passes 1.02 uA at 0.567 V and 0.044 uA at 0.467 V. The lvt device needs 0.535 V and 0.564 V, and passes 17.2 uA at 0.567 V and 1.25 uA at 0.467 V. The case holds for both at this size, because with 0.1 V left for the tail neither carries 16 uA at 0.567 V. The lvt device lowers the VGS for 16 uA by about 0.11 V. Note that ``slew_rate`` is a stretch row, so no binding row fails on this case. The slew bench on the SKY130 base point at 1.62 V, ss, -40 C, high R and C then read a rise of 5.99 V/us and a fall of 4.42 V/us with ``nfet_01v8`` (``sr_v_us`` 4.42), and 5.50 and 5.63 V/us with the pair's twelve lines on ``nfet_01v8_lvt`` (``sr_v_us`` 5.50), in the study "Falling slew edge at slow and cold", run at commit c08d362. The study takes the lvt device for the SKY130 pair from the sizing on. The kit offers it to schematics, the layout of step 7 will draw it, and the base point keeps ``nfet_01v8``.
   * - S5 CI without a verdict
     - CI passed when a ``signoff run`` died without printing a verdict, because only SIGNOFF FAIL and SIGNOFF ERROR were looked for.
     - Fixed in step 1. ``make test`` runs every configuration through ``scripts/signoff-gate``, which fails on any non-zero exit status of ``signoff run``, when the command is missing, and whenever the run's last line is not SIGNOFF PASS or SIGNOFF OPEN.
     - ``tests/test_signoff_gate.py`` runs the gate against stand-in commands that exit non-zero, are killed, print no verdict line, print SIGNOFF PARTIAL, or print a verdict followed by more output, and against a missing command. Each must fail, and each did in the run of the pytest suite by ``.ci/run``.

Later findings
--------------

Six more findings came after the second reading and keep the review's numbering. Every figure in this table is the review's own, from its estimates and its ngspice runs of the Onepair architecture's circuits. No run of ours made them, and we have not repeated them yet.

.. list-table::
   :header-rows: 1
   :widths: 14 32 8 26 20

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15 wide spacing on Metal1
     - The Onepair architecture held the 0.6 um space beside lines wider than 10 um over a run longer than 10 um to Metal2 to Metal5 only. The kit's rule M1.f asks the same of Metal1, so our script would have passed two Metal1 lines 12 um wide and 0.5 um apart over 20 um.
     - medium
     - The 0.6 um space applies to Metal1 to Metal5.
     - ``tests/test_wide_spacing.py``, case ``metal1_f_past``: two Metal1 lines 10.005 um wide face each other over a 10.005 um run at 0.595 um, and the wide-spacing check fails them under M1.f. The same case beside a narrow line (``metal1_f_narrow_past``) and the cases for Metal2 to Metal5 under Mn.f are in the same test. The kit's own DRC deck does not flag a space between two wide lines, so its side of ``metal1_f_past`` is a listed miss.
   * - R16 SG13G2 gain at short channels
     - With L bounded at 4 um, as the Onepair architecture first had it, and a pair of W 10 um, one SG13G2 stage gives 26.5 dB at ss and 125 C (NMOS gm/gds about 24 at L 1 um). The op-amp then misses 60 dB at that corner wherever the search lands inside its bounds.
     - high
     - On SG13G2 the bounds of L1, L3, L5 and L7 reach 10 um and W1 reaches 96 um, so the NMOS devices can run with long channels in weak inversion (about 33 dB a stage at L 4 um, W 40 um and 4 uA). R17 below takes L1 back to 4 um.
     - The sizing note of SG13G2: the equations' gain lies within 0.76 dB of the loop bench at every corner of four points, the base point reading 61.56 against 62.32 dB at slow. The SG13G2 tables reach L 10 um. ``signoff run`` of ``opamp_sg13g2`` judges ``dc_gain`` at every corner (62.32 dB at slow on the schematic).
   * - R17 long input pair eats the phase margin
     - Found by one reviewer after R16, who ran the Onepair architecture's topology in ngspice on SG13G2 with an ideal bias, Cc, Rz and load. At the slow corner the gain reaches 60 dB only with L1 of 8 um or more, and there the margin falls from 60 deg (W 40 L 4) to 40 to 43 deg (W 48 L 8) and to -1 to 13 deg (W 96 L 10). Neither GBW = gm1/Cc nor p2 = gm6/CL moves with L1, so the equations rate all three alike.
     - high
     - On SG13G2 L1 stays at 4 um or less, the pair's transit phase and gate load enter the equations, and the sink M7 is cascoded. A pair of W 40 L 4 with M7 of W 120 L 4 under a W 120 L 1 cascode gave 65.4 dB at the slow corner and 59 to 61 deg at all five corners.
     - The SG13G2 base point is the review's point (pair W 40 L 4, M7 W 120 L 4 under a W 120 L 1 cascode). Its loop bench reads 62.32 dB at slow and a margin of 64.07 to 76.62 deg at the five corners. The equations count M1's transit phase from the y21 column (-5.7 deg at 10 MHz for this pair) and the share of its gate that loads the output, and hold the margin within 1.8 deg of the bench at every corner (sizing note of SG13G2). A pair of W 20 L 2 is the note's fourth point.
   * - R18 device tables at one drain voltage and one finger width
     - At the SG13G2 slow corner the pair's drain sits only 0.26 to 0.29 V above its source. There gm/gds is 28 and not the 36 of the table taken at 0.55 V, so the first stage gives 28 dB where 32.7 dB was counted. M7 of W 120 L 4 on an M8 of W 10 L 4 carries 42, 54 or 90 uA when drawn in fingers of 5, 10 or 40 um, where the W ratio says 48 uA. A PMOS threshold also moves from 0.35 V to 0.53 V between 16 um fingers and a single 64 um finger.
     - high
     - The device tables gain a drain-voltage axis and are swept at the finger width that the builder draws, and the node voltages are solved at each corner.
     - The tables have 11 to 12 points of VDS from 50 mV, and each device is swept at the finger width that the builder draws for wide devices, with a narrow table of its own for the reference's cascode diode. ``tests/test_sizing_equations.py`` holds I7 and both drains of the pair (``vmirror_v``, ``vstage1_v``) within 5 % of the op bench at tt and slow on SG13G2, where they read within 0.9 % and 0.04 %, and over the eight points of the sizing notes the drains lie within 1.9 mV. Devices drawn in fingers narrower than the widest are still read at the widest finger (study "Hand equations against ngspice").
   * - R19 long M6 loads the first-stage output
     - M6 of W 96 L 2 puts 1.4 to 1.5 pF of gate on the first-stage output, and with it the loop bench read 41 to 44 deg at every corner. With M6 of W 32 L 0.5 it read 63 to 64 deg. The Onepair architecture's p2 = gm6/CL gives 42 MHz for both.
     - high
     - The second pole is taken as gm6 Cc/(C1 C2 + Cc (C1 + C2)) with M6's gate in C1, the pole at 1/(Rz C1) is counted, and Rz is placed from that second pole.
     - The points with M6 W 96 L 2 in both sizing notes. The loop bench reads a margin of 41.2 to 64.4 deg on SKY130 and 23.1 to 43.9 deg on SG13G2, and the equations lie within 1.9 deg and 1.1 deg of it at every corner. At this point the closed form 1/(Rz C1) put the third pole at half its place, so the equations solve the second stage's cubic exactly, and M6's own transit phase is counted (study "Hand equations against ngspice").
   * - R20 mirror pole of a large load
     - A PMOS load of W 40 L 4 has 1.16 to 1.25 pF of gate per device at 8 to 12 uA, which puts the mirror pole at 7.1 to 7.8 MHz. On the base point that took the slow-corner UGF from 13.0 to 9.95 MHz and the margin to 51 to 53 deg, while the Onepair architecture had set aside a fixed 9 to 13 deg for the doublet.
     - medium
     - The mirror pole and its zero are computed at each corner and enter the UGF and the phase margin.
     - The points with a load of W 40 L 4 in both sizing notes. The equations compute the mirror pole and M4's transit phase on the mirrored half at each corner, and lie within 1.8 deg (SKY130) and 2.8 deg (SG13G2) of the loop bench's margin and within 6.11 % (SKY130 at fast) and 6.01 % (SG13G2 at fast_hot) of its UGF. Their slew rate misses on SG13G2 at four corners, which the study lists with its likely cause.

Bias reference findings
-----------------------

The review's findings R21 to R26 concern the bias reference, which step 5 built. Each failing case is the review's own, from its ngspice runs of the reference. The entries under "Covered by" name our tests and signoff configurations, and the figures there come from the runs named in the section Runs below.

.. list-table::
   :header-rows: 1
   :widths: 14 32 8 26 20

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21 R from the weak-inversion formula
     - At the sizes the review tried, the voltage across R was 50 mV on SKY130 and 62 mV on SG13G2 rather than the 36 to 45 mV of n UT ln 4, so an R from that formula gave 4.60 uA and 6.17 uA where 4 uA was wanted.
     - high
     - The builder reads the resistor length for the wanted current from a table per kit, which ``scripts/bias-resistor-table`` writes from the ref bench on the extracted cell at the typical corner over 3 to 100 um of resistor on SKY130 and 3 to 120 um on SG13G2, with rows for each segment count (R30). The ref bench's design value is that typical current.
     - The binding row ``design_current`` of ``bias_sky130`` and ``bias_sg13g2`` holds ``ref.iref_dev_pct`` within 1 % at tt. ``tests/test_bias.py`` runs the ref bench on the schematic at tt on both kits, holds the current within 2 % of 4 uA, and holds it within 5 % of the voltage across R over the table's R, whose value agrees within 5 % with a hand value from each card's sheet and contact resistance. The same file extracts the built cell with ``signoff extract`` and holds Magic's resistor lengths to the drawn length within 1 %, and their hand value to the table's R within 5 %. The table reader's tests are listed under R30.
   * - R22 corner factor and the legs left out
     - ``fast_hot`` gave 1.48 and 1.67 times the typical current and slow-cold 0.70 and 0.63. The budget left out the start-up's sense copy and the SG13G2 cascode leg.
     - high
     - The cell has both legs, a quarter of the reference each. ``scripts/bias-corner-table`` writes the current and its factor against tt at every corner of the configuration, slow-cold included, from the ref bench on the extracted cell, into ``onepair/blocks/data/bias_corners_KIT.csv`` for the sizing.
     - The corner tables, and ``tests/test_bias_corner_table.py`` (a hand factor, a missing or garbled ``values.csv``, a missing corner, a schematic figure). On the schematics of the op-amp's base points ``op.idd_ua`` reads 110.8 uA (SKY130) and 139.4 uA (SG13G2) at ``fast_hot``, under the 150 uA row, and ``tests/test_opamp.py`` holds the op bench's figure within 1 % of the reference's legs, M8, M5 and M7 read from the devices.
   * - R23 corner spread out of reach
     - The plain core moved +48 % and +67 % at ``fast_hot`` and -30 % and -37 % at slow-cold, and ``rhigh`` +176 %.
     - medium
     - The row stays a stretch row, ``rhigh`` is not offered by the builder, and the study "Corner spread of the bias reference" records three attempts.
     - The ref bench at every corner in ``bias_sky130`` and ``bias_sg13g2`` (+51.8 % and -30.6 % on SKY130, +70.4 % and -38.0 % on SG13G2, extracted), the study, and the ``onepair:stretch`` rows of the pending list.
   * - R24 a start-up fault that cannot fail
     - A bare SG13G2 core started on both ramps at every corner, and a bare SKY130 core on the 10 ms ramp, so ``starts`` could not tell a missing start-up from a working one.
     - medium
     - The startup bench has a third run, which holds the NMOS gate node n1 at vss through a 1 us ramp and releases it at the ramp's end, and ``started`` needs all three runs. The fault ``startup_removed`` deletes the start-up device from the shared parts.
     - The fault in ``bias_sky130`` fails ``starts`` at tt, slow, fast and slow_cold on the extracted cell. On the extracted SG13G2 cell the bare core leaves the held state by itself at every corner (at slow_cold after 35.7 us), so the fault is a listed miss in the pending list and the design stays as it is. ``tests/test_bias_bench.py`` shows ``started`` 0 for the bare SKY130 schematic at tt and checks the held run's ``t90`` against a reading of its waveform.
   * - R25 start-up leakage at 125 C
     - The start-up device's own off-current at SG13G2 ``fast_hot`` was 0.61 % of the reference for W 1 L 1 and 1.38 % for W 2 L 0.5.
     - medium
     - The start-up device is W 1 um, L 2 um on both kits, and ``i_off_pct`` is its drain current alone, through a 0 V source that the bench script puts in series with it.
     - The binding row ``startup_off`` at every corner (worst 0.39 % at SG13G2 ``fast_hot``, extracted), and ``tests/test_bias_bench.py``, where a cell without the sense mirror keeps the start-up device on and must read over 1 %. The crossing at ff, 1.08 V and 125 C follows in step 10.
   * - R26 cascode window on SG13G2
     - The cascode diode's gate rises from cold to hot while M8's gate falls, so most diode sizes leave M7 or M7c out of saturation somewhere.
     - medium
     - The diode's W and L are parameters of the cell for the op-amp builder. The signed-off cell uses W 0.3 um, L 3.5 um, and both benches print the saturation margins of a stand-in M8, M7 (W 120 um, L 4 um) and M7c (W 120 um, L 1 um).
     - The startup bench's margins on the extracted SG13G2 cell, at least 58.9 mV on M7 and 69.5 mV on M7c at every corner. The op-amp's op bench now holds its own margins in the rows ``m7_saturation`` and ``m7c_saturation`` of ``opamp_sg13g2``. On the schematic of the base point the reference's diode at 29.2 times M7c's current density, the density of the stand-in above, left M7 45.4 mV at fast, so the op-amp builder runs it at 35 times, which reads 60.4 mV on M7 (fast) and 60.7 mV on M7c (slow) at the least.

Op-amp budget findings
----------------------

R27 and R28 come from the review's schematic run of the Onepair architecture's SKY130 budget (pair W 32 L 1, load W 8 L 2 in two fingers, M5 of 5 units, M6 W 64 L 0.5, Cc 1.6 pF, the reference of R21 to R26) at the five corners. The figures are the review's own, and no run of ours has repeated them yet.

.. list-table::
   :header-rows: 1
   :widths: 14 32 8 26 20

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27 offset at the plan's load size
     - 40 mismatch samples at tt gave a mean of 1.20 mV and one sigma of 2.05 mV, so the mean plus three sigma is 7.3 mV against 6 mV. The pair alone gives about 0.9 mV of sigma at 32 um2, and the 1.2 mV mean comes from M6's current density not matching M4's.
     - high
     - The offset equation carries the systematic term and judges the mean plus three sigma, the load grows in L rather than W, and the search keeps 20 % margin on that sum.
     - Step 6, with the sizing's offset row against a 300-sample ``signoff sim`` of the chosen point, and steps 7 and 8, with the offset row of ``opamp_sky130`` and ``opamp_sg13g2``. The base points, with a SKY130 load of W 16 L 3 (48 um2), read -2.12 to 5.13 mV (SKY130) and -1.26 to 2.37 mV (SG13G2) at three sigma on the schematic in the row's 40 samples, and -1.49 to 4.75 mV (SKY130) and -1.13 to 2.20 mV (SG13G2) over 300 samples (study "Offset of the op-amp under mismatch", runs at commit 34130e5).
   * - R28 PSRR at slow-cold
     - PSRR at 10 kHz read 49.2 dB at ss, 1.62 V and -40 C with M5 of 5 units, 51.2 dB with 4 and 47.3 dB with 6. At the CI corners it was 50.7 dB or more.
     - medium
     - The equations carry PSRR at 10 kHz at each corner and at slow-cold with 2 dB of margin, and the crossings run it on the extracted netlist.
     - Step 6, with the table of equations against ngspice at slow-cold, and step 10. The SKY130 base point reads 49.4 dB at the slow corner on the schematic, a miss listed in the pending list until the sizing replaces the base point, and SG13G2 53.8 dB. The sizing's PSRR (a nodal solution of the small-signal network) gives 49.15 and 55.25 dB there, and 47.05 dB (bench 48.13) on SKY130 at slow-cold (sizing notes).

Reference as built
------------------

The review of the reference as built (main c1b0981) found R29 and R30 with its sign-off runs and with currents between the table's points, taken through extraction and the ref bench. The figures under "Covered by" come from the runs named in the section Runs below.

.. list-table::
   :header-rows: 1
   :widths: 14 32 8 26 20

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29 the start-up fault on the extracted SG13G2 cell
     - The bare core leaves the held state by itself at every corner (held-run t90 0.13 to 35.7 us, inside the 100 us window of ``starts``), so ``bias_sg13g2`` stays OPEN on ``startup_removed`` while the cell itself meets every row.
     - medium
     - Both configurations hold the start-up time to the specification's stretch limit of 10 us as a binding row of their own, ``startup_bound``, and a second fault entry, ``startup_removed_bound``, applies the same patch and must fail it. Nothing in the cell changed.
     - The two fault entries in ``bias_sky130`` and ``bias_sg13g2``. The cells meet ``startup_bound`` with 0.42 us (SKY130, slow_cold) and 0.26 us (SG13G2, slow). Without the start-up device, SKY130 reads 56.6 to 100 us at every corner and SG13G2 35.7 us at slow_cold, so ``startup_removed_bound`` is caught on both kits. On SG13G2 the other corners read 0.13 to 0.99 us and ``starts`` still cannot fail, so ``bias_sg13g2:faults:startup_removed`` stays a listed miss. ``tests/test_faults.py`` applies the patch to the product, and ``tests/test_bias_bench.py`` shows ``started`` 0 for the bare SKY130 schematic at tt.
   * - R30 the design current between table points
     - The builder takes 2 to 20 uA, but a current whose resistor length falls between 20 and 24 um, where the resistor goes from one segment to two, missed the 1 % row on the extracted cell at tt: SG13G2 9 uA -2.41 %, 8.3 uA -1.4 %, SKY130 7.0 uA -4.8 %, 6.5 uA -2.9 %. Every segment adds its own contact heads, so R jumps where the count changes, and the table's interpolation crossed that jump.
     - medium
     - The table holds its own rows for each segment count, from 4 um under 20 (n - 1) um up to exactly 20 n um, so the currents of neighbouring counts overlap. The builder takes the fewest segments whose rows span the current and interpolates the length among that count's rows alone. The rows of the former table kept their values, and the 4 uA cells of both kits came out unchanged.
     - ``tests/test_bias.py``, ``test_design_current_between_table_points_after_extraction``, builds the reference just past the change from one segment to two and from two to three on each kit (SKY130 7.1 and 2.9 uA, SG13G2 8.7 and 3.6 uA), extracts it with ``signoff extract``, runs the ref bench at tt and holds ``iref_dev_pct`` within 1 % (+0.01, +0.01, +0.05 and +0.01 %). The review's four currents read +0.02 % (SG13G2 9 uA), +0.08 % (8.3 uA), +0.06 % (SKY130 7.0 uA) and +0.06 % (6.5 uA) by the same route. The table reader's tests take a current just outside each end and between two counts, both orders of the counts in the file, a length just over 20 n um and eighteen garbled tables.

Mismatch of the reference
~~~~~~~~~~~~~~~~~~~~~~~~~

Every current of the op-amp copies this cell, so both configurations also run the ref bench in 40 mismatch samples at the typical corner. The ref bench prints the start-up device's current from its operating point, so the long transient is not repeated. The binding row ``startup_off_mismatch`` holds it under 1 % in every sample, and the worst sample reads 2.0e-5 % on SKY130 and 0.0081 % on SG13G2. The stretch row ``current_mismatch`` holds one sigma of the output current under 0.0333 of its mean, which puts three sigma within 10 % of the mean. SG13G2 meets it with 0.0272 (8.1 % at three sigma), and SKY130 misses it with 0.0494 (14.8 %). ``tests/test_bias_bench.py`` compares the ref bench's figure with the start-up device's own drain current read in a second deck without the probe (69.44 % in both, with the sense mirror left out so that the device stays on), and shows that a cell without a start-up device prints no figure, which fails the row. The 40 samples add about 9 s to each configuration on 2 cores (``signoff sim CONFIG ref --corner tt --samples 40`` against ``--samples 0``, 11.4 s against 2.8 s on SKY130 and 11.4 s against 2.1 s on SG13G2, under ``taskset -c 0,1`` at commit fbc49dc).


Op-amp schematic and primitives
-------------------------------

The review of main 35ac903 ran the base points through every bench at the crossings, thirteen sizing points through ``onepair size --compare`` and a random draw of primitives through DRC, LVS and extraction, and found R31 to R34. R32 is mended here. R31, R33 and R34 concern the sizing and follow with it.

.. list-table::
   :header-rows: 1
   :widths: 14 32 8 26 20

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R32 capacitor units off the grid
     - ``onepair caparray --kit sky130 --unit 80 --groups 2:2 --dummies 1`` failed the kit's DRC with off-grid vertices on met4 and via3 (x.1b), and about half of the units from 50 to 200 fF failed on both kits (SG13G2 on TopMetal1 and TopVia1), since the plate side could be an odd number of grid steps and the wiring meets each plate at its centre. The cells at 50 and 100 fF happened to be even.
     - high
     - ``unit_side`` moves the side in steps of twice the grid, so every plate's centre lies on the grid. The unit is still met within 1 % (at worst 0.87 %, between the two smallest plates on SKY130), and the cells at 50 and 100 fF and every op-amp netlist of ``cells/`` came out unchanged.
     - ``tests/test_caparray.py``, ``test_every_unit_from_50_to_200_ff_is_on_the_grid``, builds 2:2 arrays at every unit from 50 to 200 fF in 5 fF steps on both kits and holds each to our grid check (``onepair check --only grid``, tested in ``tests/test_grid_check.py``), and ``test_a_and_b_wiring_map_onto_each_other_under_a_half_turn`` holds the symmetry at 80 and 150 fF. The arrays ``caparray_80`` (SKY130) and ``caparray_150`` (SG13G2) are cells of ``prims_sky130`` and ``prims_sg13g2``, where the kits' DRC, LVS and extraction pass them, and ``make check`` runs the grid check on every cell of both kits. Before the fix both cells failed the grid check and the kits' DRC.

The same review asked for the repairs below, which have no name of their own.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Repair
     - Failing case and fix
     - Test
   * - Quad pair at short L
     - ``onepair pair --quad`` failed in the router below L 0.435 um on SKY130 and 0.305 um on SG13G2. ``Pair`` now computes the least L from the rows' wiring and the kit's metal spacing and refuses a shorter quad before drawing, with one line that names it.
     - ``tests/test_pair.py`` (``test_quad_is_refused_just_under_its_least_l``, ``test_least_l_is_where_the_router_first_passes``, ``test_every_longer_l_builds``) and ``tests/test_cli.py`` (``test_quad_under_its_least_l_exits_2_and_builds_at_it``), on both kits. ``test_op_amp_driver_routes_at_the_least_l6_of_the_sizing`` is a listed miss: on SG13G2 a driver M6 of two or more rows routes only from L6 0.305 um, while L6's bound starts at 0.13 um.
   * - Op-amp sizes without bounds
     - Sizes such as ``w1 = 1e9`` or ``gm6_us = 1e-9`` hung ``onepair opamp`` or wrote a netlist of 250,000 devices. Every decision variable is now held to the sizing's bounds of its kit (the Onepair architecture, section Sizing), every estimate to bounds of our own, Rz to at most 1 MOhm and at least the kit's shortest resistor, and every finger to the model cards. An unknown top-level key is refused, ``onepair size --figures`` on a folder without ``runs.json`` exits 2, and the output errors of ``onepair opamp`` read as those of the layout commands.
     - ``tests/test_opamp_bounds.py`` (both ends of every bound on both kits just inside and just past, the sizes that hung, garbled values, the unknown key), ``tests/test_size_compare.py`` (``test_figures_folder_without_runs_json_exits_2``) and ``tests/test_cli.py`` (``test_opamp_output_folder_that_is_a_file``, ``test_opamp_output_that_cannot_be_written``).
   * - Documents and their runs
     - The SG13G2 figures of the studies "Offset of the op-amp under mismatch" and "Loop gain of the op-amp", and R6, R7, R11 and R27 here, came from the circuit before the cascode diode's density moved to 35. Figures from scratch decks were not kept, R8 named a patch that did not exist, and a pending row said what the unbuilt search does.
     - Both studies were run again at commit 34130e5 on both kits, each naming its runs, and the offset study's decks are kept in ``doc/studies/opamp_offset/``. R8 is covered by the fault ``startup_held_on`` above. The pending rows say what the search will be asked to do and cite documents by title.
   * - An own stretch row that is missed
     - SKY130's ``current_mismatch`` read 14.8 % at three sigma against 10 % and stood only in this review.
     - The pending row ``onepair:stretch:bias_sky130:current_mismatch`` gives the figure of ``signoff run signoff/bias_sky130.toml`` at commit aca0174 (0.0494 against 0.0333). The SG13G2 row is met (0.0272) and is not listed. ``signoff lock`` passes.

Runs
----

The S3 and S4 figures come from the two studies "Start-up of the bare reference on a slow supply ramp" and "Input pair headroom at slow and cold", which hold the circuits and full result tables. Each deck was run with ngspice 45 at commit 099f1e5 in a fresh clone, from the repository root with ``PDK_ROOT`` set.

.. code-block:: sh

   OMP_NUM_THREADS=1 ngspice -b doc/studies/bias_ramp_start.sp
   OMP_NUM_THREADS=1 ngspice -b doc/studies/pair_cold_headroom.sp

The op-amp's sign-off figures under R22, R26 and R28 come from ``signoff run signoff/opamp_sky130.toml`` and ``signoff run signoff/opamp_sg13g2.toml`` at commit b49a7f1, and the .ci/run at a35ad48 printed the same. The 45.4 mV of R26 at a density of 29.2 comes from ``signoff run signoff/opamp_sg13g2.toml`` at commit add21a2 with the configuration's layout set to "" in the working tree, before the density was changed. The op-amp figures under R6, R7, R11, R14, R27 and S4 come from the studies "Loop gain of the op-amp", "Offset of the op-amp under mismatch" and "Falling slew edge at slow and cold", each of which names its commit and command, and from the tests named in the table. The first two studies were run at commit 34130e5, and the third at c08d362.

.. code-block:: sh

   signoff sim signoff/opamp_sky130.toml offset --schematic --samples 300
   signoff sim signoff/opamp_sg13g2.toml offset --schematic --samples 300
   signoff run signoff/opamp_sky130.toml --only faults
   signoff run signoff/opamp_sg13g2.toml --only faults
   PYTHONPATH=. .venv/bin/python doc/studies/slew_cold_edge/study.py

The bias figures under R21 to R26 come from ``.ci/run`` on a fresh clone of commit cfe3bc9 (the two ``signoff run`` lines that its ``make test`` makes through ``scripts/signoff-gate``), and from the tables that the two scripts wrote at commits 7924189 and ed1efc7. The study "Corner spread of the bias reference" names its own run.

The figures of the fault ``startup_held_on`` under R8, and the corner figures under R3, come from ``signoff run signoff/bias_sky130.toml -j 2`` and ``signoff run signoff/bias_sg13g2.toml -j 2`` at commit aca0174.

The R30 figures come from ``pytest -s tests/test_bias.py -k between_table_points`` at commit d06e94f, and the review's four currents from the same route run once at that commit. The figures under R29 and of the mismatch rows come from ``signoff run signoff/bias_sky130.toml`` and ``signoff run signoff/bias_sg13g2.toml`` at commit 65fd48f, and those of the mirror's mismatch rows in the pending list from ``signoff run`` of ``prims_sky130`` and ``prims_sg13g2`` at the same commit.

.. code-block:: sh

   signoff run signoff/bias_sky130.toml
   signoff run signoff/bias_sg13g2.toml
   make bias-resistor-table
   scripts/bias-corner-table


The figures under R2, R5 and R16 to R20 come from the sizing notes, whose ngspice runs were made at commit 46b27bf with the commands that the study "Hand equations against ngspice" lists, and from ``pytest -s tests/test_sizing_reference.py tests/test_sizing_equations.py`` on the same tree.

.. code-block:: sh

   onepair size --kit sky130 --compare cells/opamp_base_sky130.toml -j 2 -o build/size/opamp_base_sky130.md
   scripts/sizing-note --kit sky130
   scripts/sizing-note --kit ihp-sg13g2
