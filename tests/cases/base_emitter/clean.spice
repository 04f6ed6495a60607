* blk: two legs and a diode-connected device, no base on its own emitter
.subckt blk C B AVSS
X1 C B AVSS leg
X2 C B AVSS leg
XQD B B ED AVSS npn13G2 Nx=1
XRD ED AVSS AVSS rppd w=0.5e-6 l=2e-6 b=0
.ends blk
.subckt leg C B AVSS
XQ C B E AVSS npn13G2 Nx=1
XR E AVSS AVSS rppd w=0.5e-6 l=29.25e-6 b=0
.ends leg
