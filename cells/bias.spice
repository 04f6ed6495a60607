* bias: replica of one unary cell, VB0 and VBCAS followers, LV NMOS pull-down
.include current_cell.spice
.include bias_mirror.spice
.subckt bias IREF VB0 VBCAS AVDD AVSS
* replica legs and their cascode
X1 TR VB0 AVSS current_cell
X2 TR VB0 AVSS current_cell
X3 TR VB0 AVSS current_cell
X4 TR VB0 AVSS current_cell
X5 TR VB0 AVSS current_cell
X6 TR VB0 AVSS current_cell
XQRC IREF XD TR AVSS npn13G2 Nx=1
* VB0 follower, collector on VBCAS, through a small resistor that keeps it
* stable into the array's bases
XQF0 VBCAS IREF VF AVSS npn13G2 Nx=1
XRISO VF VB0 AVSS rppd w=0.5e-6 l=2e-6 b=0
* string from AVDD through the diode into VB0
XRA1 AVDD RA1 AVSS rppd w=0.5e-6 l=29.25e-6 b=0
XRA2 RA1 RA2 AVSS rppd w=0.5e-6 l=29.25e-6 b=0
XRA3 RA2 N AVSS rppd w=0.5e-6 l=29.25e-6 b=0
XRB1 N RB1 AVSS rppd w=0.5e-6 l=29.25e-6 b=0
XRB2 RB1 RB2 AVSS rppd w=0.5e-6 l=29.25e-6 b=0
XRB3 RB2 RB3 AVSS rppd w=0.5e-6 l=29.25e-6 b=0
XRB4 RB3 RB4 AVSS rppd w=0.5e-6 l=29.25e-6 b=0
XRB5 RB4 XD AVSS rppd w=0.5e-6 l=29.25e-6 b=0
XQD XD XD VB0 AVSS npn13G2 Nx=1
* VBCAS follower
XQFB AVDD N VBCAS AVSS npn13G2 Nx=1
* mirror reference from VB0
XRR1 VB0 RR1 AVSS rppd w=0.5e-6 l=29.25e-6 b=0
XRR2 RR1 RR2 AVSS rppd w=0.5e-6 l=29.25e-6 b=0
XRR3 RR2 RR3 AVSS rppd w=0.5e-6 l=29.25e-6 b=0
XRR4 RR3 RR4 AVSS rppd w=0.5e-6 l=29.25e-6 b=0
XRR5 RR4 RR5 AVSS rppd w=0.5e-6 l=29.25e-6 b=0
XRR6 RR5 RR6 AVSS rppd w=0.5e-6 l=29.25e-6 b=0
XRR7 RR6 G AVSS rppd w=0.5e-6 l=29.25e-6 b=0
* VB0 pull-down through the mirror
XRP1 VB0 RP1 AVSS rppd w=0.5e-6 l=29.25e-6 b=0
XRP2 RP1 P AVSS rppd w=0.5e-6 l=29.25e-6 b=0
XM G P AVSS bias_mirror
* loop compensation
XCC IREF AVSS cap_cmim w=36.5e-6 l=36.5e-6
.ends bias
