* binary_bank: 1, 2, 4 and 8 LSB cells on a shared emitter resistor, and a dummy leg
.include current_cell.spice
.include switch_pair.spice
.subckt binary_bank IOUTP IOUTN B0 B1 B2 B3 BB0 BB1 BB2 BB3 VB0 VBCAS AVSS
* bit 0: 1 npn13G2 over 8 segments
XQ0_1 T0 VB0 E0 AVSS npn13G2 Nx=1
XR0_1 E0 R0_1 AVSS rppd w=0.5e-6 l=33.8e-6 b=0
XR0_2 R0_1 R0_2 AVSS rppd w=0.5e-6 l=33.8e-6 b=0
XR0_3 R0_2 R0_3 AVSS rppd w=0.5e-6 l=33.8e-6 b=0
XR0_4 R0_3 R0_4 AVSS rppd w=0.5e-6 l=33.8e-6 b=0
XR0_5 R0_4 R0_5 AVSS rppd w=0.5e-6 l=33.8e-6 b=0
XR0_6 R0_5 R0_6 AVSS rppd w=0.5e-6 l=33.8e-6 b=0
XR0_7 R0_6 R0_7 AVSS rppd w=0.5e-6 l=33.8e-6 b=0
XR0_8 R0_7 Z AVSS rppd w=0.5e-6 l=33.8e-6 b=0
XQC0 COM0 VBCAS T0 AVSS npn13G2 Nx=1
XSW0 IOUTP IOUTN B0 BB0 COM0 AVSS switch_pair
* bit 1: 2 npn13G2 over 4 segments
XQ1_1 T1 VB0 E1 AVSS npn13G2 Nx=1
XQ1_2 T1 VB0 E1 AVSS npn13G2 Nx=1
XR1_1 E1 R1_1 AVSS rppd w=0.5e-6 l=33.8e-6 b=0
XR1_2 R1_1 R1_2 AVSS rppd w=0.5e-6 l=33.8e-6 b=0
XR1_3 R1_2 R1_3 AVSS rppd w=0.5e-6 l=33.8e-6 b=0
XR1_4 R1_3 Z AVSS rppd w=0.5e-6 l=33.8e-6 b=0
XQC1 COM1 VBCAS T1 AVSS npn13G2 Nx=1
XSW1 IOUTP IOUTN B1 BB1 COM1 AVSS switch_pair
* bit 2: 4 npn13G2 over 2 segments
XQ2_1 T2 VB0 E2 AVSS npn13G2 Nx=1
XQ2_2 T2 VB0 E2 AVSS npn13G2 Nx=1
XQ2_3 T2 VB0 E2 AVSS npn13G2 Nx=1
XQ2_4 T2 VB0 E2 AVSS npn13G2 Nx=1
XR2_1 E2 R2_1 AVSS rppd w=0.5e-6 l=33.8e-6 b=0
XR2_2 R2_1 Z AVSS rppd w=0.5e-6 l=33.8e-6 b=0
XQC2 COM2 VBCAS T2 AVSS npn13G2 Nx=1
XSW2 IOUTP IOUTN B2 BB2 COM2 AVSS switch_pair
* bit 3: 8 npn13G2 over 1 segment
XQ3_1 T3 VB0 E3 AVSS npn13G2 Nx=1
XQ3_2 T3 VB0 E3 AVSS npn13G2 Nx=1
XQ3_3 T3 VB0 E3 AVSS npn13G2 Nx=1
XQ3_4 T3 VB0 E3 AVSS npn13G2 Nx=1
XQ3_5 T3 VB0 E3 AVSS npn13G2 Nx=1
XQ3_6 T3 VB0 E3 AVSS npn13G2 Nx=1
XQ3_7 T3 VB0 E3 AVSS npn13G2 Nx=1
XQ3_8 T3 VB0 E3 AVSS npn13G2 Nx=1
XR3_1 E3 Z AVSS rppd w=0.5e-6 l=33.8e-6 b=0
XQC3 COM3 VBCAS T3 AVSS npn13G2 Nx=1
XSW3 IOUTP IOUTN B3 BB3 COM3 AVSS switch_pair
* shared emitter resistor
XRZ Z AVSS AVSS rppd w=0.5e-6 l=33.8e-6 b=0
* dummy leg, diode-connected on VB0 so that its rails match the neighbours
XD VB0 VB0 AVSS current_cell
.ends binary_bank
