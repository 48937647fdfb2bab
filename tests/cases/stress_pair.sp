Stress case: a pair of HV devices, an rppd and a MIM with every net driven by a source
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include cells.spice

* SOURCES
* The gate reaches 3.3 V at 1 us, the drain falls to -0.2 V at 3 us and h rises 0.3 V above
* VIN at 5 us, so every figure sits on a breakpoint.
Vin vin 0 3.6
Vg g 0 pwl(0 0 1u 3.3)
Va a 0 pwl(0 1 2u 1 3u -0.2 4u 1)
Vh h 0 pwl(0 3.6 4u 3.6 5u 3.9)
Xdut vin 0 g a h stress_pair

.control
save a g
tran 10n 6u
meas tran low min v(a)
echo "low = $&low"
.endc
.end
