Op-amp supply rejection: the follower at VDD/2 with a small AC signal on VDD, read at 10 kHz

.include bench_header.spice
.include bench_cells.spice
.include bench_kit.spice

Vdd vdd 0 dc {vdd} ac 1
Vin inp 0 {vdd/2}
Xdut inp out out vdd 0 opamp
CL out 0 2p

.control
set num_threads=1
op

let error_mv = 1000 * (v(out) - v(inp))
if abs(error_mv) gt 50
  echo "psrr bench: the follower's output is $&error_mv mV from its input"
  quit 1
end

let tail_ua = 1e6 * abs($tail_current)
if tail_ua lt $tail_least_ua
  echo "psrr bench: the tail carries $&tail_ua uA, under $tail_least_ua uA"
  quit 1
end

* one point at exactly 10 kHz
ac lin 1 10k 10k

let psrr_10k_db = 20 * log10(mag(v(vdd)) / mag(v(out)))
echo "psrr_10k_db = $&psrr_10k_db"
.endc

.end
