* unary cell pair, mismatch

* feed the supply
VDD AVDD 0 {vdd}

* bias both cells from one six-leg replica
IREF AVDD VB0 {iref}
XR1 VB0 VB0 0 current_cell
XR2 VB0 VB0 0 current_cell
XR3 VB0 VB0 0 current_cell
XR4 VB0 VB0 0 current_cell
XR5 VB0 VB0 0 current_cell
XR6 VB0 VB0 0 current_cell

* hold the cascode base 0.7 V above VB0
ECAS VBCAS 0 vol='v(VB0)+0.7'

* drive D high on both cells
VD DS 0 {vdd-0.35}
VDB DBS 0 {vdd-0.75}
RDA DS DA {rdrive}
RDBA DBS DBA {rdrive}
RDB DS DB {rdrive}
RDBB DBS DBB {rdrive}

* load each output through its own sense source
VSAP AVDD OAP 0
RLAP OAP IOUTPA {rload}
VSAN AVDD OAN 0
RLAN OAN IOUTNA {rload}
VSBP AVDD OBP 0
RLBP OBP IOUTPB {rload}
VSBN AVDD OBN 0
RLBN OBN IOUTNB {rload}

* place the two cells
XA IOUTPA IOUTNA DA DBA VB0 VBCAS 0 unary_cell
XB IOUTPB IOUTNB DB DBB VB0 VBCAS 0 unary_cell

.options reltol=1e-5

* Start TAIL and COM of both cells near their levels, as in the unary bench
.nodeset v(vb0)=1.5 v(xa.tail)=1.5 v(xa.com)={vdd-1.1} v(xb.tail)=1.5 v(xb.com)={vdd-1.1}

.control
* run on one thread; an OpenMP build of ngspice starts two by default
set num_threads=1
op

* print one cell's spread from the pair's difference
let ia = i(vsap)
let ib = i(vsbp)
let d_pct = 100*sqrt(2)*(ia - ib)/(ia + ib)
print d_pct
.endc
.end
