* switch_pair: HBT differential switch, D steers the tail to IOUTP
.subckt switch_pair IOUTP IOUTN D DB COM AVSS
XQP IOUTP D COM AVSS npn13G2 Nx=1
XQN IOUTN DB COM AVSS npn13G2 Nx=1
.ends switch_pair
