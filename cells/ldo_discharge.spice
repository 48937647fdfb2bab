.subckt ldo_discharge vin vss nb pb vsense gate pr vout

* SENSE CAPACITOR AND COMMON-GATE MF
XCC1 vsense gb cap_cmim w=82u l=82u                                              $ 10 pF
XMF gate ca gb vss sg13_hv_nmos w=48u l=1u ng=2 ad=19.2p as=19.2p pd=50.4u ps=50.4u $ Is at 0.6 uA/um
XMIS1 gb nb vss vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u        $ Is = 5 Iu
XMIS2 gb nb vss vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMIS3 gb nb vss vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMIS4 gb nb vss vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMIS5 gb nb vss vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u

* DUMP
* A second common-gate device on gb takes a load-dependent current from vout and a matched sink takes
* the same current out of gb, so Mf keeps Is. Cc1's current divides as the two devices' currents
* do, so the gate's share falls and gb's conductance rises with the load.
* The dump's drain is on vout, not VIN: with 3 V across it the dump ran 2 % above its sink at 200 uA,
* and the difference came out of Mf as a pull-up on the gate that grew with the load and with VIN.
XMD vout cx gb vss sg13_hv_nmos w=144u l=1u ng=6 ad=57.6p as=57.6p pd=151.2u ps=151.2u   $ three Mf units
XMK gb kx vss vss sg13_hv_nmos w=144u l=1u ng=6 ad=57.6p as=57.6p pd=151.2u ps=151.2u
XMKD kx kx vss vss sg13_hv_nmos w=6u l=1u ad=2.4p as=2.4p pd=12.8u ps=12.8u

* GATES OF MF AND THE DUMP
* Diodes at Mf's density on one source, vbase: ca at Is/8, cx at the scheduled current.
XMA ca ca vbase vss sg13_hv_nmos w=6u l=1u ad=2.4p as=2.4p pd=12.8u ps=12.8u
XMAB ca pb vin vin sg13_hv_pmos w=5u l=2u ad=2p as=2p pd=10.8u ps=10.8u
XMX cx cx vbase vss sg13_hv_nmos w=6u l=1u ad=2.4p as=2.4p pd=12.8u ps=12.8u
XMXS vbase kx vss vss sg13_hv_nmos w=6u l=1u ad=2.4p as=2.4p pd=12.8u ps=12.8u      $ takes cx's current back out of vbase

* DROPOUT
* When the pass gate falls under gb, Mf would conduct backwards and the local loop would hold the
* gate at gb. This diode from ca to the gate takes ca's current once the gate is a threshold under
* ca, about gb, so Mf and its replica turn off and I2 can pull the gate towards ground.
XMST ca ca gate vss sg13_hv_nmos w=12u l=1u ad=4.8p as=4.8p pd=24.8u ps=24.8u

* MF'S DC CURRENT FROM VIN
* A replica of Mf at an eighth, on ca and vbase, is mirrored onto the gate, so Mf's Is is returned
* to the gate here and not by the amplifier's path. It turns off with Mf in dropout.
XMFR fp ca vbase vss sg13_hv_nmos w=6u l=1u ad=2.4p as=2.4p pd=12.8u ps=12.8u
XMPF fp fp vin vin sg13_hv_pmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMPFO gate fp vin vin sg13_hv_pmos w=32u l=1u ng=2 ad=12.8p as=12.8p pd=34.4u ps=34.4u

* SCHEDULED CURRENT
* 4.5 times the replica current into each of the two diodes, so the dump takes 108 times it, held to
* 4 Iu a diode (about 500 uA of dump) by a limiter. The two branches are alike, so cx and kx move
* together. The ratio sets the margin near 0.1 mA and the limit the margin at 5 and 20 mA.
* The mirrors are 1 um long to keep pr light: at slow_cold a 2 um pair left the dump off until the
* edge had passed, and its late turn-on cost 18 mV of undershoot.
XMPX pl1 pr vin vin sg13_hv_pmos w=45u l=1u ad=18p as=18p pd=90.8u ps=90.8u
XMLX cx pb pl1 vin sg13_hv_pmos w=32u l=2u ad=12.8p as=12.8p pd=64.8u ps=64.8u
XMPK pl2 pr vin vin sg13_hv_pmos w=45u l=1u ad=18p as=18p pd=90.8u ps=90.8u
XMLK kx pb pl2 vin sg13_hv_pmos w=32u l=2u ad=12.8p as=12.8p pd=64.8u ps=64.8u

* LOCAL FEEDBACK MB
* Mb holds vbase, the common source of both diodes, so a fall of gb lifts the gates of Mf and the
* dump together.
XMSF vss gb mbg mbg sg13_hv_pmos w=80u l=1u ng=2 ad=32p as=32p pd=81.6u ps=81.6u   $ own well, wide for a low V_SG
XMSB mbg pb vin vin sg13_hv_pmos w=8u l=2u ad=3.2p as=3.2p pd=16.8u ps=16.8u      $ follower bias, Iu
XMB vbase mbg vss vss sg13_hv_nmos w=2u l=1u ad=0.8p as=0.8p pd=4.8u ps=4.8u      $ sinks ca's current; gb sits near 0.24 V at typ
XC0 vbase vss cap_cmim w=58u l=58u                                               $ 5 pF, damps the local loop against Cc1
.ends ldo_discharge
