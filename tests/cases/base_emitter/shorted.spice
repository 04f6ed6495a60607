* blk: one device with base and emitter on AVSS beside a working one
.subckt blk C B AVSS
XQ1 C B E AVSS npn13G2 Nx=1
XR1 E AVSS AVSS rppd w=0.5e-6 l=29.25e-6 b=0
XQ2 AVSS AVSS AVSS AVSS npn13G2 Nx=1
.ends blk
