* current_cell: three npn13G2 in parallel over one rppd emitter resistor
.subckt current_cell C B AVSS
XQ1 C B E AVSS npn13G2 Nx=1
XQ2 C B E AVSS npn13G2 Nx=1
XQ3 C B E AVSS npn13G2 Nx=1
XR1 E AVSS AVSS rppd w=0.5e-6 l=28.84e-6 b=9 m=1
.ends current_cell
