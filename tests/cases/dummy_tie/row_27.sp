* row tie operating point at 27 C, one run per temperature
* Run it from a folder holding the kit's .spiceinit: PDK=ihp-sg13g2 ngspice -b <path>/row_27.sp
.temp 27
.include row_tie.sp
.control
set num_threads=1
op
rusage totiter
.endc
.end
