* bent rppd against a chain of ten straight segments, 1 V across each
* Run it from a folder holding the kit's .spiceinit: PDK=ihp-sg13g2 ngspice -b <path>/deck.sp
.lib cornerRES.lib res_typ
V1 a 0 1

* bent resistor of the first unary cell
VBENT a bent 0
XBENT bent 0 0 rppd w=0.5e-6 l=28.84e-6 b=9 ps=0.18e-6

* one straight segment
VSEG a seg 0
XSEG seg 0 0 rppd w=0.5e-6 l=29.25e-6 b=0

* chain of ten segments, as in current_cell
VCHAIN a c0 0
XC1 c0 c1 0 rppd w=0.5e-6 l=29.25e-6 b=0
XC2 c1 c2 0 rppd w=0.5e-6 l=29.25e-6 b=0
XC3 c2 c3 0 rppd w=0.5e-6 l=29.25e-6 b=0
XC4 c3 c4 0 rppd w=0.5e-6 l=29.25e-6 b=0
XC5 c4 c5 0 rppd w=0.5e-6 l=29.25e-6 b=0
XC6 c5 c6 0 rppd w=0.5e-6 l=29.25e-6 b=0
XC7 c6 c7 0 rppd w=0.5e-6 l=29.25e-6 b=0
XC8 c7 c8 0 rppd w=0.5e-6 l=29.25e-6 b=0
XC9 c8 c9 0 rppd w=0.5e-6 l=29.25e-6 b=0
XC10 c9 0 0 rppd w=0.5e-6 l=29.25e-6 b=0

.control
set num_threads=1
set filetype=ascii
op
write op.raw i(vbent) i(vseg) i(vchain)
.endc
.end
