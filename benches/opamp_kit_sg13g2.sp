* SG13G2 lines of the op-amp decks: one finger of M7 and of M7c, each held by controlled
* sources at the terminal voltages of the op-amp's own device, whose saturation voltage
* stands for that of the device (instance parameters do not survive extraction)
Er7g r7g 0 xdut.nbias 0 1
Er7d r7d 0 xdut.sink 0 1
XR7 r7d r7g 0 0 sg13_lv_nmos w={m7_w} l={m7_l}
Erc_g rcg 0 xdut.cas 0 1
Erc_s rcs 0 xdut.sink 0 1
Erc_d rcd 0 out 0 1
XR7C rcd rcg rcs 0 sg13_lv_nmos w={m7c_w} l={m7c_l}

.control
set m7_margin = "v(xdut.sink) - @n.xr7.nsg13_lv_nmos[vdss]"
set m7c_margin = "v(out) - v(xdut.sink) - @n.xr7c.nsg13_lv_nmos[vdss]"
.endc
