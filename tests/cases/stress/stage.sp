* bias stage
.subckt stage vdd vcc in out
XMD g g 0 0 sg13_lv_nmos w=1u l=0.5u
R1 vdd g 20k
XMS d in g 0 sg13_lv_nmos w=2u l=0.5u
R2 vdd d 10k
XQ vcc d out 0 npn13G2 Nx=1
RE out 0 20k
.ends stage
