* Tian probe on a two-stage loop with finite impedances at the break
* side a is the loop output, side b the loop input; values as LOOP in tests/synthetic.py
Rin bnet 0 2k
Cin bnet 0 1p
G1 n1 0 bnet 0 1m
R1 n1 0 100k
C1 n1 0 20p
G2 0 a n1 0 5m
Rout a 0 1k
Cl a 0 6p
Vx b a dc 0 ac 1
Ix 0 b dc 0 ac 0
Vsb b bnet dc 0
.control
set wr_vecnames
set wr_singlescale
ac dec 20 100 1e11
let va = v(a)
let vb = v(b)
let ia = -i(vx)
let ib = i(vsb)
wrdata loop_v.txt va vb ia ib
alter @vx[acmag]=0
alter @ix[acmag]=1
ac dec 20 100 1e11
let va = v(a)
let vb = v(b)
let ia = -i(vx)
let ib = i(vsb)
wrdata loop_i.txt va vb ia ib
.endc
.end
