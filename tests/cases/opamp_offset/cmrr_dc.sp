Op-amp common-mode rejection from operating points: the follower at VDD/2 and VDD/2 + 50 mV

.include bench_header.spice
.include bench_cells.spice

Vdd vdd 0 {vdd}
Vin inp 0 {vdd/2}
Vinn core_inn out dc 0
Xdut inp core_inn out vdd 0 opamp
CL out 0 2p

.control
set num_threads=1
op
let vos_low_mv = 1000 * (v(out) - v(inp))
echo "vos_low_mv = $&vos_low_mv"

* common-mode step
let vin_high = v(inp) + 0.05
alter vin dc = $&vin_high
op
let vin_step_mv = 1000 * (v(inp) - op1.v(inp))
let vos_high_mv = 1000 * (v(out) - v(inp))
echo "vin_step_mv = $&vin_step_mv"
echo "vos_high_mv = $&vos_high_mv"

* The follower's own gain error: the input back at VDD/2 and -50 mV in series with inn,
* which moves the output up by as much as the common-mode step did.
alter vin dc = $&op1.v(inp)
alter vinn dc = -0.05
op
let inn_step_mv = 1000 * (v(core_inn) - v(out))
let out_shortfall_mv = -inn_step_mv - 1000 * (v(out) - op1.v(out))
echo "inn_step_mv = $&inn_step_mv"
echo "out_shortfall_mv = $&out_shortfall_mv"
.endc

.end
