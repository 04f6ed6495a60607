.subckt blk C B AVSS
X1 C B x1_e AVSS npn13g2 nx=1
X2 x2_c AVSS AVSS AVSS npn13g2 nx=1
X3 x1_e AVSS AVSS rppd w=0.5u l=29.25u b=0
R1 C x2_c 12.5
C1 C AVSS 1.2f
.ends blk
