* unary cell, both switch states and edges

* drive levels and edge times
.param vh={vdd-0.35} vl={vdd-0.75}
.param t1=1n t2=4n

* feed the supply
VDD AVDD 0 {vdd}

* bias from a six-leg replica
IREF AVDD VB0 {iref}
XR1 VB0 VB0 0 current_cell
XR2 VB0 VB0 0 current_cell
XR3 VB0 VB0 0 current_cell
XR4 VB0 VB0 0 current_cell
XR5 VB0 VB0 0 current_cell
XR6 VB0 VB0 0 current_cell

* hold the cascode base 0.7 V above VB0
ECAS VBCAS 0 vol='v(VB0)+0.7'

* drive D high at t1 and low at t2
VD DS 0 dc {vh} pulse({vl} {vh} {t1} {tedge} {tedge} {t2-t1-tedge} 1u)
RD DS D {rdrive}
VDB DBS 0 dc {vl} pulse({vh} {vl} {t1} {tedge} {tedge} {t2-t1-tedge} 1u)
RDB DBS DB {rdrive}

* load each output through a sense source
VSP AVDD OP 0
RLP OP IOUTP {rload}
VSN AVDD ON 0
RLN ON IOUTN {rload}

* place the cell
XDUT IOUTP IOUTN D DB VB0 VBCAS 0 unary_cell

* Half an LSB is 1 uA on a 2 mA branch, so the default reltol is too loose.
.options reltol=1e-5

* Start VB0, TAIL and COM near their levels. From the all-zero start every
* npn13G2 is off and TAIL and COM hang on gmin alone, and at 125 C KLU then
* fails the transient's operating point.
.nodeset v(vb0)=1.5 v(xdut.tail)=1.5 v(xdut.com)={vdd-1.1}

.control
* run on one thread; an OpenMP build of ngspice starts two by default
set num_threads=1
set filetype=ascii

* solve with D high
op
let idiff = i(vsp) - i(vsn)
let iout_ua = i(vsp)*1e6
let ioff_pct = 100*i(vsn)/i(vsp)
write op_high.raw all
print iout_ua
print ioff_pct

* swap the dc levels, which op uses in place of the pulses
let vhi = v(ds)
let vlo = v(dbs)
alter vd dc = vlo
alter vdb dc = vhi

* solve with D low
op
let idiff = i(vsp) - i(vsn)
let ioff_pct = 100*i(vsp)/i(vsn)
write op_low.raw all
print ioff_pct

* run both edges, 3 ns after each
* idiff stays untyped: settype would write it as i(idiff).
tran 1p 7n 0 2p
let idiff = i(vsp) - i(vsn)
write tran.raw all
.endc
.end
