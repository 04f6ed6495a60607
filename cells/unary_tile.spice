* unary_tile: 2 x 2 unary cells sharing VB0, VBCAS and AVSS, each with its own tail
.include unary_cell.spice
.subckt unary_tile IOUTP0 IOUTN0 D0 DB0 IOUTP1 IOUTN1 D1 DB1 IOUTP2 IOUTN2 D2 DB2
+ IOUTP3 IOUTN3 D3 DB3 VB0 VBCAS AVSS
X0 IOUTP0 IOUTN0 D0 DB0 VB0 VBCAS AVSS unary_cell
X1 IOUTP1 IOUTN1 D1 DB1 VB0 VBCAS AVSS unary_cell
X2 IOUTP2 IOUTN2 D2 DB2 VB0 VBCAS AVSS unary_cell
X3 IOUTP3 IOUTN3 D3 DB3 VB0 VBCAS AVSS unary_cell
.ends unary_tile
