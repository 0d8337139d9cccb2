t
.include bench_header.spice
.include bench_cells.spice
.include bench_kit.spice
Vdd vdd 0 {vdd}
Vin inp 0 {vdd/2}
Xdut inp out out vdd 0 opamp
CL out 0 2p
.control
op
print @n.xdut.xdriver_a1.nsg13_lv_pmos[vdss] @n.xdut.xsink_a1.nsg13_lv_nmos[vdss] @n.xdut.xcascode_a1.nsg13_lv_nmos[vdss] v(xdut.sink)
.endc
.end
