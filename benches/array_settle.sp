* full-scale step of the array on the bias block

* drive levels and edge times
.param vh={vdd-0.35} vl={vdd-0.75}
.param t1=1n t2=4n

* feed the supply and the reference
VDD AVDD 0 {vdd}
IREF AVDD IREF {iref}
XB IREF VB0 VBCAS AVDD 0 bias

* decouple VB0 and VBCAS
XC VB0 VBCAS 0 decoupling

* step every switch input up at t1 and down at t2
VD DS 0 dc {vh} pulse({vl} {vh} {t1} {tedge} {tedge} {t2-t1-tedge} 1u)
VDB DBS 0 dc {vl} pulse({vh} {vl} {t1} {tedge} {tedge} {t2-t1-tedge} 1u)

* load each output through a sense source
VSP AVDD OP 0
RLP OP IOUTP {rload}
VSN AVDD ON 0
RLN ON IOUTN {rload}

* one unary cell with its own drivers, its bias and output currents sensed
RD DS D {rdrive}
RDB DBS DB {rdrive}
RSB0 VB0 UB0 1
RSCAS VBCAS UCAS 1
RSOP IOUTP UOP 1
RSON IOUTN UON 1
XU UOP UON D DB UB0 UCAS 0 unary_cell

* The other 62 cells switch with it and see the same nodes, so they draw 62
* times its currents, edges included, sensed across 1 ohm. Voltage control
* keeps KLU's operating point at ff_hot, where current control fails it.
GB0 VB0 0 VB0 UB0 62
GCAS VBCAS 0 VBCAS UCAS 62
GOP IOUTP 0 IOUTP UOP 62
GON IOUTN 0 IOUTN UON 62

* the binary bank, every bit stepping with the cells
RB0 DS B0 {rdrive}
RB1 DS B1 {rdrive}
RB2 DS B2 {rdrive}
RB3 DS B3 {rdrive}
RBB0 DBS BB0 {rdrive}
RBB1 DBS BB1 {rdrive}
RBB2 DBS BB2 {rdrive}
RBB3 DBS BB3 {rdrive}
XBANK IOUTP IOUTN B0 B1 B2 B3 BB0 BB1 BB2 BB3 VB0 VBCAS 0 binary_bank

* Half an LSB is 1 uA on a 2 mA branch, so the default reltol is too loose.
.options reltol=1e-5

* Start the bias nodes and every tail and common node near their levels, as
* the bias bench does. VB0 starts low: it sits at 1.25 V at ff_hot, and a
* start above about 1.35 V fails KLU's operating point there.
.nodeset v(vb0)=1.3 v(vbcas)=2.2 v(iref)=2.2 v(xb.n)=2.85 v(xb.xd)=2.2
.nodeset v(xu.tail)=1.4 v(xu.com)={vdd-1.1}
.nodeset v(xbank.t0)=1.4 v(xbank.t1)=1.4 v(xbank.t2)=1.4 v(xbank.t3)=1.4
.nodeset v(xbank.com0)={vdd-1.1} v(xbank.com1)={vdd-1.1} v(xbank.com2)={vdd-1.1} v(xbank.com3)={vdd-1.1}

.control
* run on one thread; an OpenMP build of ngspice starts two by default
set num_threads=1
set filetype=ascii

* full scale
op
let idiff = i(vsp) - i(vsn)
let ifs_ma = idiff*1e3
print ifs_ma
write op_high.raw all

* code 0
let vhi = v(ds)
let vlo = v(dbs)
alter vd dc = vlo
alter vdb dc = vhi
op
let idiff = i(vsp) - i(vsn)
write op_low.raw all

* both edges, 3 ns after each
tran 1p 7n 0 2p
let idiff = i(vsp) - i(vsn)
let icas = (v(vbcas) - v(ucas))
write tran.raw idiff v(vb0) v(vbcas) v(xu.com) v(xu.tail) icas
.endc
.end
