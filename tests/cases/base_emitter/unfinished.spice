* blk: cut off before its .ends
.subckt blk C B AVSS
XQ C B E AVSS npn13G2 Nx=1
XR E AVSS AVSS rppd w=0.5e-6 l=29.25e-6 b=0
