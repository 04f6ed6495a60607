* blk: resistors only
.subckt blk A AVSS
XR A AVSS AVSS rppd w=0.5e-6 l=2e-6 b=0
.ends blk
