* routed_tile: 2 x 2 unary cells with their outputs joined by the two trees
.include unary_cell.spice
.subckt routed_tile IOUTP IOUTN D0 DB0 D1 DB1 D2 DB2 D3 DB3 VB0 VBCAS AVSS
X0 IOUTP IOUTN D0 DB0 VB0 VBCAS AVSS unary_cell
X1 IOUTP IOUTN D1 DB1 VB0 VBCAS AVSS unary_cell
X2 IOUTP IOUTN D2 DB2 VB0 VBCAS AVSS unary_cell
X3 IOUTP IOUTN D3 DB3 VB0 VBCAS AVSS unary_cell
.ends routed_tile
