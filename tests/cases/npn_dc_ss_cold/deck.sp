* one npn13G2 at ss_cold (hbt_wcs, -40 C): VBE and beta at a leg device's current
* Run it from a folder holding the kit's .spiceinit: PDK=ihp-sg13g2 ngspice -b <path>/deck.sp
.lib cornerHBT.lib hbt_wcs
.temp -40
VC C 0 1.4
VB B 0 0.7
XQ C B 0 0 npn13G2 Nx=1
.control
set num_threads=1
set filetype=ascii
dc vb 0.6 0.95 0.0002
let ic = -i(vc)
let ib = -i(vb)
write sweep.raw v(b) ic ib
.endc
.end
