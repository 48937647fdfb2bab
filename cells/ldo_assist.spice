.subckt ldo_assist vin vss nb pb excess vout

* CURRENT THRESHOLD
* The amplifier's second output is mirrored 8:2 against Iu/4, so the pull-down starts at Iu/16
* of excess current. Below that point trip sits at VIN and the whole chain is off.
XMD1 excess excess vss vss sg13_hv_nmos w=1u l=2u ad=0.4p as=0.4p pd=2.8u ps=2.8u
XMD2 excess excess vss vss sg13_hv_nmos w=1u l=2u ad=0.4p as=0.4p pd=2.8u ps=2.8u
XMK1 trip excess vss vss sg13_hv_nmos w=1u l=2u ad=0.4p as=0.4p pd=2.8u ps=2.8u
XMK2 trip excess vss vss sg13_hv_nmos w=1u l=2u ad=0.4p as=0.4p pd=2.8u ps=2.8u
XMK3 trip excess vss vss sg13_hv_nmos w=1u l=2u ad=0.4p as=0.4p pd=2.8u ps=2.8u
XMK4 trip excess vss vss sg13_hv_nmos w=1u l=2u ad=0.4p as=0.4p pd=2.8u ps=2.8u
XMK5 trip excess vss vss sg13_hv_nmos w=1u l=2u ad=0.4p as=0.4p pd=2.8u ps=2.8u
XMK6 trip excess vss vss sg13_hv_nmos w=1u l=2u ad=0.4p as=0.4p pd=2.8u ps=2.8u
XMK7 trip excess vss vss sg13_hv_nmos w=1u l=2u ad=0.4p as=0.4p pd=2.8u ps=2.8u
XMK8 trip excess vss vss sg13_hv_nmos w=1u l=2u ad=0.4p as=0.4p pd=2.8u ps=2.8u
XMB1 b1 pb vin vin sg13_hv_pmos w=8u l=2u ad=3.2p as=3.2p pd=16.8u ps=16.8u      $ four bias units in series give Iu/4
XMB2 b2 pb b1 vin sg13_hv_pmos w=8u l=2u ad=3.2p as=3.2p pd=16.8u ps=16.8u
XMB3 b3 pb b2 vin sg13_hv_pmos w=8u l=2u ad=3.2p as=3.2p pd=16.8u ps=16.8u
XMB4 trip pb b3 vin sg13_hv_pmos w=8u l=2u ad=3.2p as=3.2p pd=16.8u ps=16.8u

* CURRENT GAIN
* Only the current beyond the threshold reaches the PMOS diode, and 16 times it reaches the
* pull-down. A switched pull-down would slew 100 pF at 10 mV/ns and overrun the level by far before
* it turned off, so the current is kept proportional and dies away as the output nears the trip.
XMQ trip trip vin vin sg13_hv_pmos w=2u l=0.5u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XMS1 drive trip vin vin sg13_hv_pmos w=2u l=0.5u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XMS2 drive trip vin vin sg13_hv_pmos w=2u l=0.5u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XMS3 drive trip vin vin sg13_hv_pmos w=2u l=0.5u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XMS4 drive trip vin vin sg13_hv_pmos w=2u l=0.5u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XMG drive drive vss vss sg13_hv_nmos w=10u l=0.5u ad=4p as=4p pd=20.8u ps=20.8u
XMZ1 drive nb z1 vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u      $ Iu/8 holds the switch gate at ground while the chain is off
XMZ2 z1 nb z2 vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMZ3 z2 nb z3 vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMZ4 z3 nb z4 vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMZ5 z4 nb z5 vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMZ6 z5 nb z6 vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMZ7 z6 nb z7 vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMZ8 z7 nb vss vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u

* SECOND STAGE FOR LARGE OVERSHOOTS
* Above about 60 mV the current beyond 2 Iu on trip2 is added with a gain of 8, so a large
* overshoot is pulled at several hundred uA while the first stage alone acts near the level.
XMP1 trip2 trip vin vin sg13_hv_pmos w=2u l=0.5u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XMP2 trip2 trip vin vin sg13_hv_pmos w=2u l=0.5u ad=0.8p as=0.8p pd=4.8u ps=4.8u
XMI1 trip2 nb vss vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u        $ 2 Iu
XMI2 trip2 nb vss vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMR trip2 trip2 vss vss sg13_hv_nmos w=5u l=0.5u ad=2p as=2p pd=10.8u ps=10.8u
XMA6 vout trip2 tap vss sg13_hv_nmos w=40u l=0.5u ad=16p as=16p pd=80.8u ps=80.8u   $ eight times its diode

* PULL-DOWN, 1 MA LIMITED BY A 200 UNIT MIRROR
XMA4 vout drive tap vss sg13_hv_nmos w=100u l=0.5u ad=40p as=40p pd=200.8u ps=200.8u   $ ten times the drive diode: at four the release overshot by 83.4 mV at slow_hot
XMA5 tap nb vss vss sg13_hv_nmos w=800u l=2u ng=8 ad=100p as=120p pd=220u ps=240u   $ 200 units of 4/2
.ends ldo_assist
