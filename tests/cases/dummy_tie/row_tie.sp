* dummy tie of the pieces below the grid, one npn13G2 as drawn
* The pieces hold three npn13G2 (one at the lower right corner) on one such segment.
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
XQ 0 0 E 0 npn13G2 Nx=1
XR E 0 0 rppd w=0.5e-6 l=2e-6 b=0
