* current_cell: three npn13G2 in parallel over one rppd emitter resistor of ten straight segments
.subckt current_cell C B AVSS
XQ1 C B E AVSS npn13G2 Nx=1
XQ2 C B E AVSS npn13G2 Nx=1
XQ3 C B E AVSS npn13G2 Nx=1
XR1 E R1 AVSS rppd w=0.5e-6 l=29.25e-6 b=0
XR2 R1 R2 AVSS rppd w=0.5e-6 l=29.25e-6 b=0
XR3 R2 R3 AVSS rppd w=0.5e-6 l=29.25e-6 b=0
XR4 R3 R4 AVSS rppd w=0.5e-6 l=29.25e-6 b=0
XR5 R4 R5 AVSS rppd w=0.5e-6 l=29.25e-6 b=0
XR6 R5 R6 AVSS rppd w=0.5e-6 l=29.25e-6 b=0
XR7 R6 R7 AVSS rppd w=0.5e-6 l=29.25e-6 b=0
XR8 R7 R8 AVSS rppd w=0.5e-6 l=29.25e-6 b=0
XR9 R8 R9 AVSS rppd w=0.5e-6 l=29.25e-6 b=0
XR10 R9 AVSS AVSS rppd w=0.5e-6 l=29.25e-6 b=0
.ends current_cell
