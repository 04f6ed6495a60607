* top-level parts
VCC vcc 0 2.5
VB bias 0 dc 0.9 pulse(0.85 0.95 0.2n 0.1n 0.1n 0.6n 2n)
.include ../cell.sp
