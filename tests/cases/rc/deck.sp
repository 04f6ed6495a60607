* rc step, tau 1 ns
* Run it from an empty folder: ngspice -b <path>/deck.sp (multi.raw is appended to)
V1 in 0 dc 0 pulse(0 1 1n 10p 10p 4.99n 20n)
R1 in out 1k
C1 out 0 1p
.control
* Set one thread before the first analysis; ngspice 45 starts two by default
set num_threads=1
set filetype=ascii
op
write op_low.raw all
tran 20p 11n
write tran.raw v(out) i(v1)
alter v1 dc = 1
op
write op_high.raw all
set appendwrite
write multi.raw all
setplot tran1
write multi.raw v(out)
.endc
.end
