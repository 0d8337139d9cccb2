SKY130 op-amp common-mode rejection at 10 Hz with M5 replaced by an ideal current source

* The CMRR bench (benches/cmrr.sp) on a netlist whose M5 fingers the study script has
* replaced by one source of the tail's own current.
.include header.spice
.include opamp.spice

Vdd vdd 0 {vdd}
Vin inp 0 dc {vdd/2} ac 0
Vsrc src 0 dc 0 ac 1
Xdut inp inn out vdd 0 opamp
Lloop out inn 1G
Cinput inn src 1
CL out 0 2p

.control
set num_threads=1
set ng_nomodcheck
op
let error_mv = 1000 * (v(out) - v(inp))
let tail_ua = 1e6 * i(xdut.itail)
echo "error_mv = $&error_mv"
echo "ideal_tail_ua = $&tail_ua"

ac lin 1 10 10
let gain_dm = v(out) / (v(inp) - v(inn))

alter @vin[acmag] = 1
ac lin 1 10 10
let gain_cm = (v(out) - ac1.gain_dm * (v(inp) - v(inn))) / ((v(inp) + v(inn)) / 2)
let cmrr_ideal_tail_db = 20 * log10(mag(ac1.gain_dm) / mag(gain_cm))
echo "cmrr_ideal_tail_db = $&cmrr_ideal_tail_db"
.endc

.end
