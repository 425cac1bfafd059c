RC step written with wrdata
Vs in 0 pulse(0 0.5 20p 20p 20p 200p 500p)
R1 in out 50
C1 out 0 1p
.tran 5p 500p
.control
set num_threads=1
run
wrdata wrdata_rc_step.txt v(out) i(vs)
set wr_vecnames
wrdata wrdata_rc_named.txt v(out) i(vs)
.endc
.end
