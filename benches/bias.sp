* bias block feeding a unary cell, the binary bank and a lumped array

* drive levels
.param vh={vdd-0.35} vl={vdd-0.75}

* feed the supply and the reference
VDD AVDD 0 {vdd}
IREF AVDD IREF {iref}
XB IREF VB0 VBCAS AVDD 0 bias

* drive every switch input from one pair of levels
VH HI 0 {vh}
VL LO 0 {vl}

* the unary cell under test, D high, on its own sense sources
VSP AVDD OP 0
RLP OP IOUTP {rload}
VSN AVDD ON 0
RLN ON IOUTN {rload}
XDUT IOUTP IOUTN HI LO VB0 VBCAS 0 unary_cell

* the binary bank, every bit on, on its own sense sources
VB0S B0 0 {vh}
VB1S B1 0 {vh}
VB2S B2 0 {vh}
VB3S B3 0 {vh}
VBB0S BB0 0 {vl}
VBB1S BB1 0 {vl}
VBB2S BB2 0 {vl}
VBB3S BB3 0 {vl}
VKP AVDD KP 0
RKP KP KOUTP {rload}
VKN AVDD KN 0
RKN KN KOUTN {rload}
XBANK KOUTP KOUTN B0 B1 B2 B3 BB0 BB1 BB2 BB3 VB0 VBCAS 0 binary_bank

* The other 62 unary cells load VB0 and VBCAS with their base currents. They
* are lumped into one leg device of 62 x 18 emitters over 1/372 of a leg's
* resistor, one cascode and one switch of 62 emitters each.
XQL TL VB0 EL 0 npn13G2 Nx=1116
XRL EL 0 0 rppd w=10e-6 l=15.5e-6 b=0
XQLC CL VBCAS TL 0 npn13G2 Nx=62
XQLS AVDD HI CL 0 npn13G2 Nx=62

* Half an LSB is 1 uA on a 2 mA branch, so the default reltol is too loose.
.options reltol=1e-5

* Start the bias nodes and every tail and common node near their levels.
* From the all-zero start the tails and common nodes hang on gmin alone, and
* at 125 C the solver then needs true gmin stepping.
.nodeset v(vb0)=1.45 v(vbcas)=2.1 v(iref)=2.2 v(xb.n)=2.85 v(xb.xd)=2.2
.nodeset v(xdut.tail)=1.4 v(xdut.com)={vdd-1.1} v(tl)=1.4 v(cl)={vdd-1.1}
.nodeset v(xbank.t0)=1.4 v(xbank.t1)=1.4 v(xbank.t2)=1.4 v(xbank.t3)=1.4
.nodeset v(xbank.com0)={vdd-1.1} v(xbank.com1)={vdd-1.1} v(xbank.com2)={vdd-1.1} v(xbank.com3)={vdd-1.1}

.control
* run on one thread; an OpenMP build of ngspice starts two by default
set num_threads=1
set filetype=ascii

* solve with every switch on its D side
op
let iout_ua = i(vsp)*1e6
let vb0_v = v(vb0)
let vbcas_v = v(vbcas)
let iref_headroom_v = v(avdd) - v(iref)
print iout_ua vb0_v vbcas_v iref_headroom_v
write op_high.raw all

* The carry step is the bank with every bit on plus one LSB, against the
* unary cell. LSB is one sixteenth of the unary cell at this corner.
let iu = i(vsp)
let lsb = iu/16
let carry = (i(vkp) + lsb - iu)/lsb
let carry_lsb = abs(carry)
print carry carry_lsb

* keep levels across plots
let vhi = v(hi)
let vlo = v(lo)
set vhi = $&vhi
set vlo = $&vlo
set lsb = $&lsb

* each bit alone, against its share of the unary cell
alter vb1s dc = $vlo
alter vbb1s dc = $vhi
alter vb2s dc = $vlo
alter vbb2s dc = $vhi
alter vb3s dc = $vlo
alter vbb3s dc = $vhi
op
let share = i(vkp)/$lsb
set share0 = $&share
write op_bit0.raw all
alter vb0s dc = $vlo
alter vbb0s dc = $vhi
alter vb1s dc = $vhi
alter vbb1s dc = $vlo
op
let share = i(vkp)/$lsb/2
set share1 = $&share
write op_bit1.raw all
alter vb1s dc = $vlo
alter vbb1s dc = $vhi
alter vb2s dc = $vhi
alter vbb2s dc = $vlo
op
let share = i(vkp)/$lsb/4
set share2 = $&share
write op_bit2.raw all
alter vb2s dc = $vlo
alter vbb2s dc = $vhi
alter vb3s dc = $vhi
alter vbb3s dc = $vlo
op
let share = i(vkp)/$lsb/8
set share3 = $&share
write op_bit3.raw all

* error of each bit in LSB, and the largest
let share0 = $share0
let share1 = $share1
let share2 = $share2
let share3 = $share3
let err0_lsb = share0 - 1
let err1_lsb = 2*(share1 - 1)
let err2_lsb = 4*(share2 - 1)
let err3_lsb = 8*(share3 - 1)
compose errors values $&err0_lsb $&err1_lsb $&err2_lsb $&err3_lsb
let ratio_err_lsb = vecmax(abs(errors))
print share0 share1 share2 share3
print err0_lsb err1_lsb err2_lsb err3_lsb ratio_err_lsb

.endc
.end
