* 1 MHz sine into an RC low-pass, variable time step
V1 in 0 sin(0 1 1e6)
R1 in out 1k
C1 out 0 100p
.control
set num_threads=1
tran 1n 20u 0 5n
set wr_vecnames
set wr_singlescale
wrdata rc_tran.txt v(in) v(out)
.endc
.end
