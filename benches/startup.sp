Bias reference start-up: forced operating point, 1 us and 10 ms supply ramps, and a release from a held NMOS gate

.include bench_header.spice
.include bench_design.spice
.include bench_cells.spice
.include bench_load.spice

* running state on a steady supply, from the guesses in the load file
Vrun vrun 0 {vdd}
Xrun vrun 0 loaded

* supply ramps of 1 us and 10 ms
Vfast vfast 0 pwl(0 0 1u {vdd})
Xfast vfast 0 loaded
Vslow vslow 0 pwl(0 0 10m {vdd})
Xslow vslow 0 loaded

* 1 us ramp with the NMOS gate node n1 held at vss until the ramp ends
Vheld vheld 0 pwl(0 0 1u {vdd})
Xheld vheld 0 loaded
Vhold hold 0 pwl(0 1 1u 1 1.001u 0)
Shold xheld.xdut.n1 0 hold 0 holdswitch
.model holdswitch sw vt=0.5 vh=0.1 ron=10 roff=1e12

.control
set num_threads=1
set ng_nomodcheck
op

let i_design_ua = v(design_ua)
let i_final_ua = 1e6 * i(v.xrun.vout)

* Quit with status 1 when the forced operating point is not the running state,
* so a broken run prints no figure.
if i_final_ua lt 0.4 * i_design_ua
  echo "startup bench: forced current $&i_final_ua uA is far under the design current"
  quit 1
end
echo "i_final_ua = $&i_final_ua"
if $?startup_probe
  let i_off_pct = 100 * abs($startup_probe) / (1e-6 * i_final_ua)
  echo "i_off_pct = $&i_off_pct"
end
let m8_sat_margin_mv = 1000 * ($m8_margin)
echo "m8_sat_margin_mv = $&m8_sat_margin_mv"
if $?m7_margin
  let m7_sat_margin_mv = 1000 * ($m7_margin)
  let m7c_sat_margin_mv = 1000 * ($m7c_margin)
  echo "m7_sat_margin_mv = $&m7_sat_margin_mv"
  echo "m7c_sat_margin_mv = $&m7c_sat_margin_mv"
end
set threshold = "$&i_final_ua"

* Gear integration, since the trapezoidal rule rang on the output current at the
* steps of up to 1 us that the 10 ms ramp needs, and a tighter reltol, without which
* a core with no start-up device stopped on a too-small time step during the ramp.
option method=gear reltol=1e-4
tran 100n 10.1m 0 1u

* Quit with status 1 when the transient stopped short, so no figure is printed.
let t_end = vecmax(time)
if t_end lt 10.09m
  echo "startup bench: the transient stopped at $&t_end s"
  quit 1
end

* Each run must hold 90 % of the final current at the end of a 100 us window after
* its ramp. Its t90 is the last time in the window below 90 %, from the ramp's end,
* and 0 when it never falls below after the ramp.
let threshold = 0.9e-6 * $threshold
let t = time
let below_fast = (i(v.xfast.vout) lt threshold) * (t ge 1u) * (t le 101u)
let below_held = (i(v.xheld.vout) lt threshold) * (t ge 1u) * (t le 101u)
let below_slow = (i(v.xslow.vout) lt threshold) * (t ge 10m) * (t le 10.1m)
let last_fast = vecmax(below_fast * t)
let last_held = vecmax(below_held * t)
let last_slow = vecmax(below_slow * t)
meas tran end_fast find i(v.xfast.vout) at=101u
meas tran end_held find i(v.xheld.vout) at=101u
meas tran end_slow find i(v.xslow.vout) at=10.1m

let t90_fast_us = 1e6 * abs(last_fast - 1u) * (last_fast gt 0)
let t90_held_us = 1e6 * abs(last_held - 1u) * (last_held gt 0)
let t90_slow_us = 1e6 * abs(last_slow - 10m) * (last_slow gt 0)
let started = (end_fast ge threshold) * (end_held ge threshold) * (end_slow ge threshold)
let t90_us = t90_fast_us
if t90_held_us gt t90_us
  let t90_us = t90_held_us
end
if t90_slow_us gt t90_us
  let t90_us = t90_slow_us
end

echo "started = $&started"
echo "t90_us = $&t90_us"
echo "t90_fast_us = $&t90_fast_us"
echo "t90_slow_us = $&t90_slow_us"
echo "t90_held_us = $&t90_held_us"
.endc

.end
