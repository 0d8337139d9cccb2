Op-amp supply rejection from a transient: a 10 kHz ripple of 5 mV on VDD, the follower at VDD/2

.include bench_header.spice
.include bench_cells.spice

.options reltol=1e-5 vntol=1e-10 abstol=1e-15
Vdd vdd 0 dc {vdd} sin({vdd} 5m 10k)
Vin inp 0 {vdd/2}
Xdut inp out out vdd 0 opamp
CL out 0 2p

.control
set num_threads=1
tran 0.1u 0.6m 0 0.1u

* four whole periods after two periods of settling
meas tran vdd_pp pp v(vdd) from=0.2m to=0.6m
meas tran out_pp pp v(out) from=0.2m to=0.6m
let psrr_tran_db = 20 * log10(vdd_pp / out_pp)
echo "psrr_tran_db = $&psrr_tran_db"
.endc

.end
