Bare beta multiplier without start-up, supply ramps of 1 us and 10 ms at tt and 27 C

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* bare core, no start-up
.subckt betamult vdd
XM1 n1 n1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
XM2A p n1 nr 0 sky130_fd_pr__nfet_01v8 w=4 l=2
XM2B p n1 nr 0 sky130_fd_pr__nfet_01v8 w=4 l=2
XM2C p n1 nr 0 sky130_fd_pr__nfet_01v8 w=4 l=2
XM2D p n1 nr 0 sky130_fd_pr__nfet_01v8 w=4 l=2
R1 nr 0 11k
XM3 p3 p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Vbranch2 p3 p 0
XM4 p4 p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Vbranch1 p4 n1 0
Cgate p 0 0.1p
.ends

* one copy on each ramp
Vfast vfast 0 pwl(0 0 1u 1.8)
Vslow vslow 0 pwl(0 0 10m 1.8)
Xfast vfast betamult
Xslow vslow betamult

.control
set num_threads=1

* BSIM4's parameter check would write bsim4v5.out into the working folder,
* so it is skipped.
set ng_nomodcheck

tran 10n 11m 0 5u uic

let i1_fast = i(v.xfast.vbranch1)
let i2_fast = i(v.xfast.vbranch2)
let i1_slow = i(v.xslow.vbranch1)
let i2_slow = i(v.xslow.vbranch2)

meas tran i1_fast_101u find i1_fast at=101u
meas tran i2_fast_101u find i2_fast at=101u
meas tran i1_slow_11m find i1_slow at=11m
meas tran i2_slow_11m find i2_slow at=11m

* 90 % of the 6.69 uA that both copies settle to
meas tran t90_fast when i1_fast=6.02u cross=1
meas tran t90_slow when i1_slow=6.02u cross=1
meas tran vdd_t90_slow find v(vslow) when i1_slow=6.02u cross=1
.endc

.end
