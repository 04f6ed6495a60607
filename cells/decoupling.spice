* decoupling: MIM capacitors from VB0 and VBCAS to AVSS, three 47 x 47 um plates each
.subckt decoupling VB0 VBCAS AVSS
XC0 VB0 AVSS cap_cmim w=47e-6 l=47e-6
XC1 VB0 AVSS cap_cmim w=47e-6 l=47e-6
XC2 VB0 AVSS cap_cmim w=47e-6 l=47e-6
XC3 VBCAS AVSS cap_cmim w=47e-6 l=47e-6
XC4 VBCAS AVSS cap_cmim w=47e-6 l=47e-6
XC5 VBCAS AVSS cap_cmim w=47e-6 l=47e-6
.ends decoupling
