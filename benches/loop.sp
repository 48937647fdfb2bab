* loop gain by double injection at the sense node
.include ../top/ldo.spice
.param vref=1.2 iload=0
Vsup sup 0 {vdd}
Rsup sup vin 0.5
Vr ref 0 {vref}
Rref ref vref 10k
Xdut vin 0 vref vout vsense nb ldo
Cl vout 0 100p
Iload vout 0 {iload}
.nodeset v(vout)=1.2 v(vsense)=1.2 v(xdut.gate)={vdd-0.7} v(xdut.xcore.ea)=1.1 v(nb)=0.85 v(xdut.pb)={vdd-0.95}
Vx vsense vout dc 0 ac 0
Ix 0 vout dc 0 ac 0
.control
* Where the operating point fails, ngspice falls back to a transient from the node sets. Its default
* 10 us ends before the outer loop has settled (about 20 us), so the fallback runs 60 us.
optran 1 1 1 100n 60u 0
save vout vsense i(vx)
foreach load 0 100u 1m 5m 20m
  alter iload dc = $load
  alter @vx[acmag] = 1
  alter @ix[acmag] = 0
  ac dec 20 10 1g
  let va = v(vout)
  let vb = v(vsense)
  let ia = -i(vx)
  let ib = -i(vx)
  wrdata loop_v_{$load}a.txt va vb ia ib
  alter @vx[acmag] = 0
  alter @ix[acmag] = 1
  ac dec 20 10 1g
  let va = v(vout)
  let vb = v(vsense)
  let ia = -i(vx) - 1
  let ib = -i(vx)
  wrdata loop_i_{$load}a.txt va vb ia ib
end
.endc
