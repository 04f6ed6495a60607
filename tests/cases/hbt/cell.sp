* leg and cell
.subckt leg c b t
XQ c b e 0 npn13G2 Nx=1
Rdeg e t 200 ; degeneration
.ends leg

.subckt cell out bias
+ ref
X1 out bias tail leg
X2 out bias tail leg
X3 out bias tail leg
X4 out bias tail leg
X5 out bias tail leg
X6 out bias tail leg
XQD ref bias tail GND npn13G2 Nx=1
XRT tail 0 0 rppd w=0.5e-6 l=2e-6
.ends cell
