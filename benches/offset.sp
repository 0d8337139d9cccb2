Op-amp input offset: the follower at VDD/2, output minus input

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

* The sign is that of a source in series with inp that an ideal op-amp would need
* to give the same output.
let vos_mv = 1000 * (v(out) - v(inp))

* Mismatch alone can move the output by several mV, so only a follower far from its
* input (a dead tail or reference) quits with status 1.
if abs(vos_mv) gt 50
  echo "offset bench: the follower's output is $&vos_mv mV from its input"
  quit 1
end

let tail_ua = 1e6 * abs($tail_current)
if tail_ua lt $tail_least_ua
  echo "offset bench: the tail carries $&tail_ua uA, under $tail_least_ua uA"
  quit 1
end

echo "vos_mv = $&vos_mv"
.endc

.end
