* blk: the second leg's emitter is joined to its base one level up, the leg defined after blk
.subckt blk C B AVSS
X1 C B E1 AVSS leg
X2 C B B AVSS leg
XR1 E1 AVSS AVSS rppd w=0.5e-6 l=29.25e-6 b=0
.ends blk
.subckt leg C B E AVSS
XQ C B E AVSS npn13G2 Nx=1
.ends leg
