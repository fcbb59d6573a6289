* ascii rawfile for tests/test_oscillator.py, written by running this deck in tests/cases with ngspice -b rawfile_ascii.sp
vin in 0 pulse(0 1 1n 0.1n 0.1n 2n 4n)
x1 in out[0] stage
c2 out[0] 0 10f
.subckt stage a y
r1 a mid 1k
c1 mid 0 20f
r2 mid y 1k
.ends
.control
set filetype=ascii
tran 0.5n 3n 1n 0.5n
write rawfile_ascii.txt
.endc
.end
