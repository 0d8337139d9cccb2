Op-amp slew rate: the follower stepped by VDD/2 around VDD/2, each edge timed from 20 % to 80 % on the output

.include bench_header.spice
.include bench_cells.spice
.include bench_kit.spice

* The operating point takes the DC value and the transient starts from the pulse's first level.
Vdd vdd 0 {vdd}
Vin inp 0 dc {vdd/2} pulse({vdd/4} {3*vdd/4} 1u 1n 1n 4u 10u)
Xdut inp out out vdd 0 opamp
CL out 0 2p

.control
set num_threads=1
op

let error_mv = 1000 * (v(out) - v(inp))
if abs(error_mv) gt 50
  echo "slew bench: the follower's output is $&error_mv mV from its input"
  quit 1
end

let tail_ua = 1e6 * abs($tail_current)
if tail_ua lt $tail_least_ua
  echo "slew bench: the tail carries $&tail_ua uA, under $tail_least_ua uA"
  quit 1
end

tran 5n 9u

* crossing levels
let supply = v(vdd)[0]
let low = 0.35 * supply
let high = 0.65 * supply
let fall_start = 5u

* A measure that finds no crossing leaves its vector at -1.
let t_rise20 = -1
let t_rise80 = -1
let t_fall80 = -1
let t_fall20 = -1
meas tran t_rise20 when v(out)=$&low rise=1
meas tran t_rise80 when v(out)=$&high rise=1
meas tran t_fall80 when v(out)=$&high fall=1 td=$&fall_start
meas tran t_fall20 when v(out)=$&low fall=1 td=$&fall_start

if t_rise20 lt 0 or t_rise80 lt 0 or t_rise80 gt fall_start
  echo "slew bench: the rising edge does not cross 20 % and then 80 % of its step before the input falls"
  quit 1
end
if t_fall80 lt 0 or t_fall20 lt 0
  echo "slew bench: the falling edge does not cross 80 % and then 20 % of its step before the end of the run"
  quit 1
end

let sr_rise_v_us = 1e-6 * (high - low) / (t_rise80 - t_rise20)
let sr_fall_v_us = 1e-6 * (high - low) / (t_fall20 - t_fall80)
let sr_v_us = sr_rise_v_us
if sr_fall_v_us lt sr_rise_v_us
  let sr_v_us = sr_fall_v_us
end

echo "sr_v_us = $&sr_v_us"
echo "sr_rise_v_us = $&sr_rise_v_us"
echo "sr_fall_v_us = $&sr_fall_v_us"
.endc

.end
