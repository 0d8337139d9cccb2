Op-amp loop gain: the follower's loop broken between out and inn and read by Middlebrook's double injection

.include bench_header.spice
.include bench_cells.spice
.include bench_kit.spice

Vdd vdd 0 {vdd}
Vin inp 0 {vdd/2}

* voltage injection, in series from out to inn
Xdut inp inn out vdd 0 opamp
CL out 0 2p
Vinject inn out dc 0 ac 1

* current injection into a second copy, with the current to each side sensed
Xdut_i inp inn_i out_i vdd 0 opamp
CL_i out_i 0 2p
Vout_i out_i node_i 0
Vinn_i node_i inn_i 0
Iinject 0 node_i dc 0 ac 1

.control
set num_threads=1
op

* Quit with status 1 when the operating point is wrong (an output away from its input, or
* the tail current missing), so a broken run prints no figure.
let error_mv = 1000 * (v(out) - v(inp))
let error_i_mv = 1000 * (v(out_i) - v(inp))
if abs(error_mv) gt 50 or abs(error_i_mv) gt 50
  echo "loop bench: the follower's output is $&error_mv mV (copy of the current injection $&error_i_mv mV) from its input"
  quit 1
end

let tail_ua = 1e6 * abs($tail_current)
if tail_ua lt $tail_least_ua
  echo "loop bench: the tail carries $&tail_ua uA, under $tail_least_ua uA"
  quit 1
end

ac dec 100 1 1g

* T = (Tv Ti - 1) / (Tv + Ti + 2) holds whatever the impedances on either side of the break
let tv = -v(out) / v(inn)
let ti = -i(vout_i) / i(vinn_i)
let loop = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
let lf = log10(real(frequency))
let points = length(gain_db)
let index = vector(points - 1)

* 10 Hz, between the points k10 and k10 + 1 in log frequency
let k10 = floor(points * mean(lf le 1 + 1e-9) - 0.5)
let x10 = (1 - lf[k10]) / (lf[k10+1] - lf[k10])
let dc_gain_db = gain_db[k10] + x10 * (gain_db[k10+1] - gain_db[k10])
let phase_10hz_deg = phase_deg[k10] + x10 * (phase_deg[k10+1] - phase_deg[k10])
if abs(phase_10hz_deg) gt 5
  echo "loop bench: the loop-gain phase at 10 Hz is $&phase_10hz_deg deg, not near 0 (positive feedback or a broken loop)"
  quit 1
end

* gain-bandwidth product: |T| at 100 kHz, on the loop gain's -20 dB/decade slope, times 0.1 MHz,
* between the points k100k and k100k + 1 in log frequency
let k100k = floor(points * mean(lf le 5 + 1e-9) - 0.5)
let x100k = (5 - lf[k100k]) / (lf[k100k+1] - lf[k100k])
let gain_100k_db = gain_db[k100k] + x100k * (gain_db[k100k+1] - gain_db[k100k])
let gbw_mhz = 0.1 * 10^(gain_100k_db / 20)

* every 0 dB crossing of the sweep, so a second one cannot hide behind the first
let steps = abs((gain_db[1,points-1] gt 0) - (gain_db[0,points-2] gt 0))
let crossings = floor((points - 1) * mean(steps) + 0.5)
if crossings ne 1
  echo "loop bench: the loop gain crosses 0 dB $&crossings times between 1 Hz and 1 GHz, where exactly once is needed"
  quit 1
end

* the crossing, between the points k and k + 1 in log frequency
let k = floor((points - 1) * mean(steps * index) + 0.5)
let x = -gain_db[k] / (gain_db[k+1] - gain_db[k])
let ugf_mhz = 1e-6 * 10^(lf[k] + x * (lf[k+1] - lf[k]))
let pm_deg = 180 + phase_deg[k] + x * (phase_deg[k+1] - phase_deg[k])

echo "dc_gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "gbw_mhz = $&gbw_mhz"
.endc

.end
