* SG13G2 loads of the bias reference: its output leg into a diode like M8, and its
* cascode leg biasing a stand-in M7c over M7 (W 120 um in 12 fingers), whose
* drain sits at half the supply as the op-amp's output does
.subckt loaded vdd vss
Xdut vdd vss out cas bias
Vout out m8 0
XM8 m8 m8 vss vss sg13_lv_nmos w=10u l=4u
XM7 x m8 vss vss sg13_lv_nmos w=120u l=4u ng=12
XM7C mid cas x vss sg13_lv_nmos w=120u l=1u ng=12
Emid mid vss vdd vss 0.5
.ends loaded

* guesses of the running state, for the forced operating point of copy xrun
.nodeset v(xrun.xdut.n1)=0.3 v(xrun.xdut.p)=0.6

* saturation margins, as VDS less the model's saturation voltage
.control
set m8_margin = "v(xrun.m8) - @n.xrun.xm8.nsg13_lv_nmos[vdss]"
set m7_margin = "v(xrun.x) - @n.xrun.xm7.nsg13_lv_nmos[vdss]"
set m7c_margin = "v(xrun.mid) - v(xrun.x) - @n.xrun.xm7c.nsg13_lv_nmos[vdss]"
.endc
