* unary_cell: six current legs, cascode and switch pair, 16 LSB
.include current_cell.spice
.include switch_pair.spice
.subckt unary_cell IOUTP IOUTN D DB VB0 VBCAS AVSS
X1 TAIL VB0 AVSS current_cell
X2 TAIL VB0 AVSS current_cell
X3 TAIL VB0 AVSS current_cell
X4 TAIL VB0 AVSS current_cell
X5 TAIL VB0 AVSS current_cell
X6 TAIL VB0 AVSS current_cell
XQC COM VBCAS TAIL AVSS npn13G2 Nx=1
XSW IOUTP IOUTN D DB COM AVSS switch_pair
.ends unary_cell
