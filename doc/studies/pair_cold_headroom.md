# Input pair headroom at slow and cold

The SKY130 op-amp has an NMOS input pair of W 32 um and L 1 um per device on a 16 uA tail. In the follower at 1.62 V the slew bench steps the input by VDD/2 around VDD/2 and times the output between 1.053 V and 0.567 V. On the falling edge the device whose gate is the output (the inverting input) carries the whole tail, so near the end of the window its gate is at 0.567 V while its source has to stay one tail saturation voltage above ground. We wanted to know whether that device can still carry 16 uA there at ss and -40 C, and whether the low-threshold `sky130_fd_pr__nfet_01v8_lvt` would.

## Setup

Each device is four parallel instances of W 8 um and L 1 um (no `m=`), with the drain at 1 V and the body at ground. One set of devices has its source at ground, and a second set has its source on a 0.1 V tail so that body effect is included. The gate is swept from 0 to 1.2 V in 1 mV steps at ss and -40 C.

The lvt card covers L from 0.15 to 20.2 um and W from 0.42 to 1010 um per finger, so W 8 L 1 is inside its range. L 1 um sits on the edge between the 0.5 to 1 um and the 1 to 2 um bins of both cards. A run at L 1.001 um moved every current below by at most 0.6 % and every voltage by at most 0.2 mV.

## Results

| Figure | nfet_01v8 | nfet_01v8_lvt |
|---|---|---|
| VGS for 8 uA, source at ground | 0.643 V | 0.535 V |
| VGS for 16 uA, source at ground | 0.672 V | 0.564 V |
| ID at VGS 0.567 V (no voltage left for the tail) | 1.02 uA | 17.2 uA |
| ID at VGS 0.517 V (0.05 V tail) | 0.22 uA | 5.11 uA |
| ID at VGS 0.467 V (0.1 V tail) | 0.044 uA | 1.25 uA |
| ID with the gate at 0.567 V over a 0.1 V tail, body at ground | 0.018 uA | 0.67 uA |
| Gate voltage for 16 uA over a 0.1 V tail, body at ground | 0.796 V | 0.683 V |

## Outcome

The case holds for both devices at this size. With `nfet_01v8` the conducting device passes about 1 uA at 0.567 V even with nothing left for the tail, so the tail current starts to collapse once the output falls below about 0.8 V and the end of the edge is no longer slewed by the full 16 uA. The lvt device lowers the VGS for 16 uA by about 0.11 V, but with a 0.1 V tail it still passes only 1.25 uA at 0.567 V (0.67 uA with body effect). It helps, and it is not enough on its own at W 32 L 1. The slew bench at this crossing, with the tail's real saturation voltage, has to decide the device choice in steps 6 and 7.

Note that `slew_rate` is a stretch row, so no binding row fails on this case.

## Run

The deck was run with ngspice 45 at commit 099f1e5 in a fresh clone, from the repository root with `PDK_ROOT` set. Only ss at -40 C was run. The supply does not enter, because the drain is held at 1 V.

```
OMP_NUM_THREADS=1 ngspice -b doc/studies/pair_cold_headroom.sp
```

The figures are the deck's `meas` lines, rounded. The run at L 1.001 um was made before the first commit, on a scratch copy of the deck with `l=1.001` on every device, and is not kept.
