pulse into rc, source of tests/cases/wrdata_pulse.txt
V1 a 0 PULSE(0 0.7 0 10p 10p 240p 625p)
R1 a b 1k
C1 b 0 20f
.control
set wr_singlescale
set wr_vecnames
tran 20p 1.3n
wrdata wrdata_pulse.txt v(a) v(b)
.endc
.end
