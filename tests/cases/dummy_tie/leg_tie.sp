* dummy tie of the side pieces: a leg's three npn13G2 on its ten-segment chain
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
XQ1 0 0 E 0 npn13G2 Nx=1
XQ2 0 0 E 0 npn13G2 Nx=1
XQ3 0 0 E 0 npn13G2 Nx=1
XR1 E R1 0 rppd w=0.5e-6 l=29.25e-6 b=0
XR2 R1 R2 0 rppd w=0.5e-6 l=29.25e-6 b=0
XR3 R2 R3 0 rppd w=0.5e-6 l=29.25e-6 b=0
XR4 R3 R4 0 rppd w=0.5e-6 l=29.25e-6 b=0
XR5 R4 R5 0 rppd w=0.5e-6 l=29.25e-6 b=0
XR6 R5 R6 0 rppd w=0.5e-6 l=29.25e-6 b=0
XR7 R6 R7 0 rppd w=0.5e-6 l=29.25e-6 b=0
XR8 R7 R8 0 rppd w=0.5e-6 l=29.25e-6 b=0
XR9 R8 R9 0 rppd w=0.5e-6 l=29.25e-6 b=0
XR10 R9 0 0 rppd w=0.5e-6 l=29.25e-6 b=0
