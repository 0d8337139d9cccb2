# Start-up of the bare reference on a slow supply ramp

The bias reference is a beta multiplier with a start-up circuit, and its `starts` row ramps the supply from 0 V in 1 us. A fast edge pulls on the PMOS gate line through its capacitance, which could start a core whose start-up circuit does not work. To see whether that happens, we simulated the core with no start-up circuit at all on a 1 us ramp and on a 10 ms ramp. If the fast ramp started it and the slow one left it off, the 1 us run alone could hide a broken start-up.

## Circuit

| Device | Model | Size | Role |
|---|---|---|---|
| M1 | `sky130_fd_pr__nfet_01v8` | W 4 um, L 2 um | NMOS diode |
| M2 | `sky130_fd_pr__nfet_01v8` | 4 instances of W 4 um, L 2 um | wide device over R |
| R | ideal resistor | 11 kOhm | source resistor of M2 |
| M3 | `sky130_fd_pr__pfet_01v8` | W 4 um, L 2 um | PMOS diode on M2's drain, sets the gate line |
| M4 | `sky130_fd_pr__pfet_01v8` | W 4 um, L 2 um | copies M3's current into M1 |
| Cgate | capacitor | 0.1 pF | gate line to ground |

R is an ideal resistor in this study only, in place of the poly resistor of the real cell. Two copies of the core share one transient, one on each ramp, at tt and 27 C. The transient starts with `uic` from every node at 0 V and runs for 11 ms with a 5 us maximum step. Each branch current is read through a 0 V source in the PMOS drain.

## Results

| Figure | 1 us ramp | 10 ms ramp |
|---|---|---|
| M1 branch current | 6.71 uA at 101 us | 6.69 uA at 11 ms |
| M2 branch current | 6.73 uA at 101 us | 6.71 uA at 11 ms |
| Time at which the M1 branch reaches 6.02 uA (90 % of 6.69 uA) | 1.03 us | 8.21 ms |
| Supply at that time | 1.8 V (ramp ended) | 1.48 V |

The core settles near 6.7 uA rather than the 4 uA design current, because at W 4 L 2 the NMOS devices are not in weak inversion. The sizing of the real reference is left to step 5.

## Outcome

The case did not hold. The 10 ms ramp starts the bare core as well, 8.2 ms into the ramp at a supply of 1.48 V, and both copies settle to the same current. At small currents the wide device passes 4 times the diode's current at the same gate voltage, so the loop gain is above one and the slow ramp's displacement current into the gate line (0.1 pF at 180 V/s, about 18 pA) is enough to start it.

Note that this cuts both ways. Because the bare core starts on both ramps, neither run can show at this corner whether the start-up circuit is needed or working, and a reference whose start-up circuit does nothing would still start there.

## Run

The deck was run with ngspice 45 at commit 099f1e5 in a fresh clone, from the repository root with `PDK_ROOT` set. Only tt at 27 C was run.

```
OMP_NUM_THREADS=1 ngspice -b doc/studies/bias_ramp_start.sp
```

The figures are the deck's `meas` lines, rounded.
