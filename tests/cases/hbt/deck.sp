* npn13G2 two-level bench
* Run it from a folder holding the kit's .spiceinit: PDK=ihp-sg13g2 ngspice -b <path>/deck.sp
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include models/top.sp
RL vcc out 1k
RA vcc aux 2k
XDUT out bias aux cell
XQTOP vcc bias out 0 npn13G2 Nx=1
.control
* Set one thread before the first analysis; ngspice 45 starts two by default
set num_threads=1
set filetype=ascii
op
write op.raw all
tran 50p 1.5n
write tran.raw v(out) v(bias) v(aux) v(xdut.tail) v(xdut.x1.e) v(xdut.x2.e) v(xdut.x3.e) v(xdut.x4.e) v(xdut.x5.e) v(xdut.x6.e)
.endc
.end
