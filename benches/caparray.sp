Capacitor array ratio bench, bottom plate driven, each top plate held at ground

* The current into each top plate at 1 MHz gives its capacitance to the bottom
* plate, wiring included. Coupling between the top plates carries no current
* because both sit at ground. The bottom plate sits at half the supply; the
* card has no voltage coefficient, so the figure does not depend on it.
Vbot bot 0 dc {vdd / 2} ac 1
Va a 0 0
Vb b 0 0

Xdut a b bot caparray

* drawn ratio of group B to group A, 4:4
.control
let drawn = 1
let ca_ff = 0
let cb_ff = 0
ac lin 1 1meg 1meg

let ca_ff = 1e15 * imag(i(va)) / (2 * pi * 1e6)
let cb_ff = 1e15 * imag(i(vb)) / (2 * pi * 1e6)

* Quit with status 1 when a plate carries no capacitive current, so a broken
* run prints no figure.
if (ca_ff < 1) or (cb_ff < 1)
  echo "caparray bench: a top plate is open"
  quit 1
end

echo "ca_ff = $&ca_ff"
echo "cb_ff = $&cb_ff"
let ratio_err_pct = 100 * ((cb_ff / ca_ff) / drawn - 1)
echo "ratio_err_pct = $&ratio_err_pct"
.endc

.end
