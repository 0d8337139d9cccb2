Op-amp follower at VDD/2 without mismatch: offset and the first stage's two drain nodes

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

let vos_mv = 1000 * (v(out) - v(inp))
let vstage1_v = v(xdut.stage1)
let vmirror_v = v(xdut.mirror)
let vtail_v = v(xdut.tail)
echo "vos_mv = $&vos_mv"
echo "vstage1_v = $&vstage1_v"
echo "vmirror_v = $&vmirror_v"
echo "vtail_v = $&vtail_v"
.endc

.end
