RC step written by wrdata
vin in 0 pulse(0 1 0.1n 50p 50p 0.45n 1n)
r1 in out 1k
c1 out 0 100f
.tran 50p 1n
.control
run
set wr_singlescale
set wr_vecnames
wrdata wrdata_rc.txt v(in) v(out)
.endc
.end
