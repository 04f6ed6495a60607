* leg tie operating point at -40 C, one run per temperature
* Run it from a folder holding the kit's .spiceinit: PDK=ihp-sg13g2 ngspice -b <path>/leg_m40.sp
.temp -40
.include leg_tie.sp
.control
set num_threads=1
op
rusage totiter
.endc
.end
