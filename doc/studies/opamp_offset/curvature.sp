Op-amp follower's offset against its input from VDD/2 - 50 mV to VDD/2 + 50 mV in 5 mV steps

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
let low = v(inp) - 0.05
let high = v(inp) + 0.05
dc vin $&low $&high 0.005

* Slopes of the offset in uV per mV, the follower's own gain error included: the first and
* last 5 mV steps, the two steps either side of VDD/2, and the whole 50 mV above VDD/2.
let vos = v(out) - v(inp)
let points = length(vos)
if points ne 21
  echo "curvature deck: the sweep has $&points points, not 21"
  quit 1
end
let slope_low_uv_mv = 1000 * (vos[1] - vos[0]) / (v(inp)[1] - v(inp)[0])
let slope_middle_uv_mv = 1000 * (vos[11] - vos[9]) / (v(inp)[11] - v(inp)[9])
let slope_high_uv_mv = 1000 * (vos[20] - vos[19]) / (v(inp)[20] - v(inp)[19])
let shift_50mv_uv_mv = 1000 * (vos[20] - vos[10]) / (v(inp)[20] - v(inp)[10])
echo "slope_low_uv_mv = $&slope_low_uv_mv"
echo "slope_middle_uv_mv = $&slope_middle_uv_mv"
echo "slope_high_uv_mv = $&slope_high_uv_mv"
echo "shift_50mv_uv_mv = $&shift_50mv_uv_mv"
.endc

.end
