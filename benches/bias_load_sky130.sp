* SKY130 loads of the bias reference: its output leg into a diode like M8
.subckt loaded vdd vss
Xdut vdd vss out bias
Vout out m8 0
XM8 m8 m8 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
.ends loaded

* guesses of the running state, for the forced operating point of copy xrun
.nodeset v(xrun.xdut.n1)=0.68 v(xrun.xdut.p)=1.15

* saturation margins, as VDS less the model's saturation voltage
.control
set m8_margin = "v(xrun.m8) - @m.xrun.xm8.msky130_fd_pr__nfet_01v8[vdsat]"
.endc
