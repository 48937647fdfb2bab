* dc output over load and line
.include ../top/ldo.spice
.param vref=1.2
Vsup sup 0 {vdd}
Rsup sup vin 0.5
Vr ref 0 {vref}
Rref ref vref 10k
Xdut vin 0 vref vout vout ldo
Iload vout 0 0
Cl vout 0 100p
.control
op
print v(vout) v(xdut.gate) v(xdut.ea) v(xdut.xea.dm) v(xdut.xdis.gb) v(xdut.xdis.gf) v(xdut.xdis.mbg) v(xdut.nb) v(xdut.pb) i(vsup)
alter iload dc = 20m
op
print v(vout) v(xdut.gate) v(xdut.ea) v(xdut.xea.dm) v(xdut.xdis.gb) v(xdut.xdis.gf) i(vsup)
.endc
