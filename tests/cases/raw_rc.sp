RC step written as an ASCII raw file
vin in 0 pulse(0 1 0.1n 50p 50p 0.45n 1n)
xrc in out rc
.subckt rc a b
r1 a mid 500
r2 mid b 500
c1 b 0 100f
.ends
.tran 50p 1n
.control
run
set filetype=ascii
write raw_rc.raw
.endc
.end
