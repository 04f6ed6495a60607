* blk: an npn13G2 line that lost a node
.subckt blk C B AVSS
XQ C B npn13G2 Nx=1
.ends blk
