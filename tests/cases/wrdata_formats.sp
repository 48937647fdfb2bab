* wrdata formats for the reader tests
V1 a 0 dc 1 ac 1 pwl(0 0 1u 0 2u 1)
R1 a b 1k
C1 b 0 1n
.control
tran 0.5u 4u 0 0.5u
wrdata wrdata_tran.txt v(a) v(b) i(v1)
set wr_vecnames
wrdata wrdata_tran_names.txt v(a) v(b) i(v1)
unset wr_vecnames
ac dec 2 1k 1meg
wrdata wrdata_ac.txt v(b) i(v1)
set wr_vecnames
set wr_singlescale
wrdata wrdata_ac_single_names.txt v(b) i(v1)
.endc
.end
