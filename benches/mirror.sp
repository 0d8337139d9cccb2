Mirror ratio bench, 10 uA into the diode, output drain at the diode voltage

* supply and input current
Vdd vdd 0 {vdd}
Iin vdd feed 10u
Vin feed in 0

* output drain follows v(in)
Ehold hold 0 in 0 1
Vout hold out 0

Xdut in out 0 0 mirror

.control
let vin_v = 0
let iin_ua = 0
let iout_ua = 0
op

let vin_v = v(in)
let iin_ua = 1e6 * i(vin)
let iout_ua = 1e6 * i(vout)

* Quit with status 1 when the operating point failed, the diode is not carrying
* its 10 uA or no current reaches the output, so a broken run prints no figure.
if (abs(iin_ua - 10) > 0.01) or (iout_ua <= 0)
  echo "mirror bench: input or output current missing"
  quit 1
end
if (vin_v < 0.2) or (vin_v > v(vdd))
  echo "mirror bench: diode voltage out of range"
  quit 1
end

echo "vin_v = $&vin_v"
echo "iin_ua = $&iin_ua"
echo "iout_ua = $&iout_ua"
let ratio_err_pct = 100 * (iout_ua / (4 * iin_ua) - 1)
echo "ratio_err_pct = $&ratio_err_pct"
.endc

.end
