Tank ring-down for the raw-file tests
* Written as raw_tank.raw (binary) and raw_tank_ascii.raw by the raw-file tests
L1 a 0 1n
C1 a 0 1p
R1 a 0 1k
.ic v(a)=1
.control
tran 10p 100p 0 10p uic
write raw_tank.raw
set filetype=ascii
write raw_tank_ascii.raw
.endc
.end
