SKY130 op-amp follower at VDD/2: the input pair's conductances per finger and the tail current

.include header.spice
.include opamp.spice

Vdd vdd 0 {vdd}
Vin inp 0 {vdd/2}
Xdut inp out out vdd 0 opamp
CL out 0 2p

.control
set num_threads=1
set ng_nomodcheck
op

* M1 (gate on inn, drain on mirror) and M2 (gate on inp, drain on stage1), one finger each
let gm1_us = 1e6 * @m.xdut.xpair_a1.msky130_fd_pr__nfet_01v8[gm]
let gm2_us = 1e6 * @m.xdut.xpair_b1.msky130_fd_pr__nfet_01v8[gm]
let gds1_us = 1e6 * @m.xdut.xpair_a1.msky130_fd_pr__nfet_01v8[gds]
let gds2_us = 1e6 * @m.xdut.xpair_b1.msky130_fd_pr__nfet_01v8[gds]
echo "gm1_us = $&gm1_us"
echo "gm2_us = $&gm2_us"
echo "gds1_us = $&gds1_us"
echo "gds2_us = $&gds2_us"

* M5, four fingers
let tail_a = @m.xdut.xtail_b1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xtail_b2.msky130_fd_pr__nfet_01v8[id]
let tail_b = @m.xdut.xtail_b3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xtail_b4.msky130_fd_pr__nfet_01v8[id]
let tail_ua = 1e6 * (tail_a + tail_b)
echo "tail_ua = $&tail_ua"

* A common-mode step moves the tail and with it both drain-source voltages, so the two
* sides' currents differ by the step times the difference of their conductances.
let cmrr_pair_db = 20 * log10(gm2_us / abs(gds1_us - gds2_us))
echo "cmrr_pair_db = $&cmrr_pair_db"
.endc

.end
