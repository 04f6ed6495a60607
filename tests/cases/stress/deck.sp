* npn13G2 and sg13_lv_nmos stress bench
* Run it from a folder holding the kit's .spiceinit: PDK=ihp-sg13g2 ngspice -b <path>/deck.sp
.lib cornerHBT.lib hbt_typ
.lib cornerMOSlv.lib mos_tt
.include stage.sp
VDD vdd 0 1.2
VCC vcc 0 2.5
VA ina 0 dc 0.8 pulse(0.7 1.1 0.2n 0.1n 0.1n 0.6n 2n)
VB inb 0 1.0
XBIAS vdd vcc ina outa stage
XDUT vdd vcc inb outb stage
.control
* Set one thread before the first analysis; ngspice 45 starts two by default
set num_threads=1
set filetype=ascii
op
write op.raw all
tran 50p 1.5n
write tran.raw all
.endc
.end
