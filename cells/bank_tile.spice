* bank_tile: the binary bank among eight unary cells, sharing VB0, VBCAS and AVSS
.include unary_cell.spice
.include binary_bank.spice
.subckt bank_tile IOUTP0 IOUTN0 D0 DB0 IOUTP1 IOUTN1 D1 DB1 IOUTP2 IOUTN2 D2 DB2
+ IOUTP3 IOUTN3 D3 DB3 IOUTP4 IOUTN4 D4 DB4 IOUTP5 IOUTN5 D5 DB5
+ IOUTP6 IOUTN6 D6 DB6 IOUTP7 IOUTN7 D7 DB7
+ IOUTP8 IOUTN8 B0 B1 B2 B3 BB0 BB1 BB2 BB3 VB0 VBCAS AVSS
X0 IOUTP0 IOUTN0 D0 DB0 VB0 VBCAS AVSS unary_cell
X1 IOUTP1 IOUTN1 D1 DB1 VB0 VBCAS AVSS unary_cell
X2 IOUTP2 IOUTN2 D2 DB2 VB0 VBCAS AVSS unary_cell
X3 IOUTP3 IOUTN3 D3 DB3 VB0 VBCAS AVSS unary_cell
X4 IOUTP4 IOUTN4 D4 DB4 VB0 VBCAS AVSS unary_cell
X5 IOUTP5 IOUTN5 D5 DB5 VB0 VBCAS AVSS unary_cell
X6 IOUTP6 IOUTN6 D6 DB6 VB0 VBCAS AVSS unary_cell
X7 IOUTP7 IOUTN7 D7 DB7 VB0 VBCAS AVSS unary_cell
X8 IOUTP8 IOUTN8 B0 B1 B2 B3 BB0 BB1 BB2 BB3 VB0 VBCAS AVSS binary_bank
.ends bank_tile
