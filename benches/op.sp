Op-amp operating point: supply current of the follower at VDD/2, the currents of M5 and M7, the first stage's drains, and the saturation margins of the kit's sink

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

* the tail (M5) and second-stage (M7) currents through the probes in series with their drains,
* and the drains of M1 (mirror) and M2 (stage1)
let i5_ua = 1e6 * ($tail_current)
let i7_ua = 1e6 * ($sink_current)
let vmirror_v = v(xdut.mirror)
let vstage1_v = v(xdut.stage1)

echo "idd_ua = $&idd_ua"
echo "i5_ua = $&i5_ua"
echo "i7_ua = $&i7_ua"
echo "vmirror_v = $&vmirror_v"
echo "vstage1_v = $&vstage1_v"
if $?m7_margin
  let m7_sat_margin_mv = 1000 * ($m7_margin)
  let m7c_sat_margin_mv = 1000 * ($m7c_margin)
  echo "m7_sat_margin_mv = $&m7_sat_margin_mv"
  echo "m7c_sat_margin_mv = $&m7c_sat_margin_mv"
end
.endc

.end
