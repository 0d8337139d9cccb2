* Supply current of the reference, spliced after the netlist part of the staged ref deck
.control
set num_threads=1
set ng_nomodcheck
op

* The supply takes the output leg too, which returns through the M8 diode. On SG13G2
* the stand-in M7 and M7c hang on a controlled source and do not count.
let supply_ua = -1e6 * i(vrun)
echo "supply_ua = $&supply_ua"
.endc

.end
