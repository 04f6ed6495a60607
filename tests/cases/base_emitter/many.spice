.subckt blk C B AVSS
X1 AVSS AVSS AVSS AVSS npn13g2 nx=1
X2 AVSS AVSS AVSS AVSS npn13g2 nx=1
X3 AVSS AVSS AVSS AVSS npn13g2 nx=1
X4 AVSS AVSS AVSS AVSS npn13g2 nx=1
X5 AVSS AVSS AVSS AVSS npn13g2 nx=1
X6 AVSS AVSS AVSS AVSS npn13g2 nx=1
X7 AVSS AVSS AVSS AVSS npn13g2 nx=1
X8 C B E AVSS npn13g2 nx=1
X9 E AVSS AVSS rppd w=0.5u l=2u b=0
.ends blk
