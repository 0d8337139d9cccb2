* Ideal op-amp for the loop bench's tests: one pole, a series RLC that can peak, an output
* resistance and an input capacitance, each set by the parameters below
.param a0=1e4 pole_hz=1e3 peak_hz=100e6 q=0.5 rout=10e3 cin=0.5p offset=0

.subckt opamp inp inn out vdd vss
* first stage: a0 from gm and R1, its pole from C1
Voffset inp inp_shifted {offset}
G1 vss a inp_shifted inn 1m
R1 a vss {a0 * 1k}
C1 a vss {1 / (6.283185307 * pole_hz * a0 * 1k)}
Cin inn vss {cin}

* second-order low-pass at peak_hz with quality factor q, from a 1 pF capacitor
E1 b vss a vss 1
R2 b c {1 / (q * 6.283185307 * peak_hz * 1p)}
L2 c d {1 / ((6.283185307 * peak_hz)^2 * 1p)}
C2 d vss 1p

* output
E2 drive vss d vss 1
Rout drive out {rout}

* a stand-in tail of 16 uA, whose current the bench checks
Xtail tail nbias vss vss tail_source
Rtail vdd tail 10k
Rbias nbias vss 1meg
.ends opamp

.subckt tail_source d g s b
Itail d s 16u
.ends tail_source
