Op-amp common-mode rejection: differential over common-mode gain at 10 Hz, biased by its own DC loop

.include bench_header.spice
.include bench_cells.spice
.include bench_kit.spice

* At DC the inductor closes the follower's loop and the capacitor is open. At 10 Hz the
* inductor is open and the capacitor ties inn to the source src.
Vdd vdd 0 {vdd}
Vin inp 0 dc {vdd/2} ac 0
Vsrc src 0 dc 0 ac 1
Xdut inp inn out vdd 0 opamp
Lloop out inn 1G
Cinput inn src 1
CL out 0 2p

.control
set num_threads=1
op

let error_mv = 1000 * (v(out) - v(inp))
if abs(error_mv) gt 50
  echo "cmrr bench: the output is $&error_mv mV from the input"
  quit 1
end

let tail_ua = 1e6 * abs($tail_current)
if tail_ua lt $tail_least_ua
  echo "cmrr bench: the tail carries $&tail_ua uA, under $tail_least_ua uA"
  quit 1
end

* differential run, AC on inn alone
ac lin 1 10 10
let gain_dm = v(out) / (v(inp) - v(inn))

* common-mode run, the same AC on both inputs
alter @vin[acmag] = 1
ac lin 1 10 10

* The differential gain takes out what is left of the differential input in the
* common-mode run, so only the common-mode part remains.
let gain_cm = (v(out) - ac1.gain_dm * (v(inp) - v(inn))) / ((v(inp) + v(inn)) / 2)
let cmrr_db = 20 * log10(mag(ac1.gain_dm) / mag(gain_cm))
echo "cmrr_db = $&cmrr_db"
let dm_gain_db = 20 * log10(mag(ac1.gain_dm))
let cm_gain_db = 20 * log10(mag(gain_cm))
echo "dm_gain_db = $&dm_gain_db"
echo "cm_gain_db = $&cm_gain_db"
.endc

.end
