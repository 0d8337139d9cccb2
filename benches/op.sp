Op-amp operating point: supply current of the follower at VDD/2, and the saturation margins of the kit's sink

.include bench_header.spice
.include bench_cells.spice
.include bench_kit.spice

Vdd vdd 0 {vdd}
Vin inp 0 {vdd/2}
Xdut inp out out vdd 0 opamp
CL out 0 2p

.control
set num_threads=1
op

let idd_ua = 1e6 * -i(vdd)
let error_mv = 1000 * (v(out) - v(inp))

* Quit with status 1 when the operating point is wrong (the output away from the input,
* or the tail current missing), so a broken run prints no figure.
if abs(error_mv) gt 50
  echo "op bench: the follower's output is $&error_mv mV from its input"
  quit 1
end

let tail_ua = 1e6 * abs($tail_current)
if tail_ua lt $tail_least_ua
  echo "op bench: the tail carries $&tail_ua uA, under $tail_least_ua uA"
  quit 1
end

echo "idd_ua = $&idd_ua"
if $?m7_margin
  let m7_sat_margin_mv = 1000 * ($m7_margin)
  let m7c_sat_margin_mv = 1000 * ($m7c_margin)
  echo "m7_sat_margin_mv = $&m7_sat_margin_mv"
  echo "m7c_sat_margin_mv = $&m7c_sat_margin_mv"
end
.endc

.end
