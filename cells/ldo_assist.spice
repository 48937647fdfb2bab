.subckt ldo_assist vin vss nb gate vout

* PASS-GATE DETECTOR
XMA1 sense gate vin vin sg13_hv_pmos w=190u l=0.5u ng=10 ad=40p as=44p pd=104u ps=112u   $ a 1/13 replica of the pass device
XMA2 sense nb vss vss sg13_hv_nmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u       $ about 75 nA, a tenth of the replica's no-load share

* INVERTER
XMA3 switch sense vin vin sg13_hv_pmos w=2u l=0.5u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XMA6 switch nb vss vss sg13_hv_nmos w=0.3u l=20u ad=0.12p as=0.12p pd=1.4u ps=1.4u

* PULL-DOWN, 1 MA LIMITED BY A 200 UNIT MIRROR
XMA4 vout switch tap vss sg13_hv_nmos w=40u l=0.5u ad=16p as=16p pd=80.8u ps=80.8u
XMA5 tap nb vss vss sg13_hv_nmos w=800u l=2u ng=8 ad=100p as=120p pd=220u ps=240u   $ 200 units of 4/2
.ends ldo_assist
