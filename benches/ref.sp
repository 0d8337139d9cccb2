Bias reference: output current against the design current and the start-up device's current, at a forced operating point

.include bench_header.spice
.include bench_design.spice
.include bench_cells.spice
.include bench_load.spice

Vrun vrun 0 {vdd}
Xrun vrun 0 loaded

.control
set num_threads=1
set ng_nomodcheck
op

let i_design_ua = v(design_ua)
let iref_ua = 1e6 * i(v.xrun.vout)
let v_r_mv = 1000 * v(xrun.xdut.nr)

* Quit with status 1 when the operating point is not the running state, so a
* broken run prints no figure.
if iref_ua lt 0.4 * i_design_ua
  echo "ref bench: output current $&iref_ua uA is far under the design current"
  quit 1
end

let iref_dev_pct = 100 * (iref_ua / i_design_ua - 1)
echo "iref_ua = $&iref_ua"
echo "iref_dev_pct = $&iref_dev_pct"
echo "v_r_mv = $&v_r_mv"
if $?startup_probe
  let i_off_pct = 100 * abs($startup_probe) / (1e-6 * iref_ua)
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
.endc

.end
