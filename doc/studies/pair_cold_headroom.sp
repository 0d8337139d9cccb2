Input pair headroom at ss and -40 C, nfet_01v8 against nfet_01v8_lvt, W 32 L 1 as 4 fingers of 8 um

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40

Vg g 0 0
Vtail tail 0 0.1

* source at ground
Vdn dn 0 1
XN1 dn g 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1
XN2 dn g 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1
XN3 dn g 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1
XN4 dn g 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1

Vdl dl 0 1
XL1 dl g 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1
XL2 dl g 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1
XL3 dl g 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1
XL4 dl g 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1

* source on a 0.1 V tail, body at ground
Vdnt dnt 0 1
XNT1 dnt g tail 0 sky130_fd_pr__nfet_01v8 w=8 l=1
XNT2 dnt g tail 0 sky130_fd_pr__nfet_01v8 w=8 l=1
XNT3 dnt g tail 0 sky130_fd_pr__nfet_01v8 w=8 l=1
XNT4 dnt g tail 0 sky130_fd_pr__nfet_01v8 w=8 l=1

Vdlt dlt 0 1
XLT1 dlt g tail 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1
XLT2 dlt g tail 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1
XLT3 dlt g tail 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1
XLT4 dlt g tail 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1

.control
set num_threads=1

* BSIM4's parameter check would write bsim4v5.out into the working folder,
* so it is skipped. Here it only reports a negative Eta0 in the ss
* nfet_01v8 bin that L 1 um falls in.
set ng_nomodcheck

dc Vg 0 1.2 0.001

let id_n = -i(vdn)
let id_l = -i(vdl)
let id_nt = -i(vdnt)
let id_lt = -i(vdlt)

meas dc vgs8_n when id_n=8u
meas dc vgs16_n when id_n=16u
meas dc id567_n find id_n at=0.567
meas dc id517_n find id_n at=0.517
meas dc id467_n find id_n at=0.467
meas dc vgs8_l when id_l=8u
meas dc vgs16_l when id_l=16u
meas dc id567_l find id_l at=0.567
meas dc id517_l find id_l at=0.517
meas dc id467_l find id_l at=0.467

* gate at 0.567 V over the 0.1 V tail
meas dc id567_tail_n find id_nt at=0.567
meas dc id567_tail_l find id_lt at=0.567
meas dc vg16_tail_n when id_nt=16u
meas dc vg16_tail_l when id_lt=16u
.endc

.end
