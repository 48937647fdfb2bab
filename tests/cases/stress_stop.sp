Stress case: a kit inverter whose transient stops at the first input edge
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include cells.spice

* Tolerances far below what the models can meet make the first input edge, at 100 ns, stop the
* transient.
.options chgtol=1e-30 abstol=1e-20 vntol=1e-12 reltol=1e-7
Vin vin 0 1.2
Vi in 0 pulse(0 1.2 100n 1f 1f 100n 200n)
Xinv in out vin 0 stress_inverter
Cl out 0 10f
.tran 1n 1u

.control
run
.endc
.end
