.subckt ldo_gain vin vss nb pb ea vsense gate

* MC1 WITH DEGENERATION
XMC1 c2 ea s1 vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u       $ same as the amplifier's mirror diode
XRC1 s1 vss vss rppd w=1u l=150u                                              $ 40 kOhm cuts g_mc1 about fivefold

* MIRROR, KC = 1
XMC2 c2 c2 vin vin sg13_hv_pmos w=8u l=2u ad=3.2p as=3.2p pd=16.8u ps=16.8u
XMC3 gate c2 vin vin sg13_hv_pmos w=8u l=2u ad=3.2p as=3.2p pd=16.8u ps=16.8u

* FIXED PULL-UP
XMU1 gate pb vin vin sg13_hv_pmos w=8u l=2u ad=3.2p as=3.2p pd=16.8u ps=16.8u    $ with Mc3, 7 Iu balances I2 and Is
XMU2 gate pb vin vin sg13_hv_pmos w=8u l=2u ad=3.2p as=3.2p pd=16.8u ps=16.8u
XMU3 gate pb vin vin sg13_hv_pmos w=8u l=2u ad=3.2p as=3.2p pd=16.8u ps=16.8u
XMU4 gate pb vin vin sg13_hv_pmos w=8u l=2u ad=3.2p as=3.2p pd=16.8u ps=16.8u
XMU5 gate pb vin vin sg13_hv_pmos w=8u l=2u ad=3.2p as=3.2p pd=16.8u ps=16.8u
XMU6 gate pb vin vin sg13_hv_pmos w=8u l=2u ad=3.2p as=3.2p pd=16.8u ps=16.8u

* SINK I2
XMI2a gate nb vss vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u     $ 4 Iu, pulls the gate down to 0.15 V in dropout
XMI2b gate nb vss vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMI2c gate nb vss vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMI2d gate nb vss vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u

* CHARGE PATH
XCC2 vsense rf cap_cmim w=126u l=126u                                            $ about 8 pF, sets the outer crossover with the amplifier's gm
XRF rf ea vss rppd w=1u l=20u                                                  $ 20 kOhm
.ends ldo_gain
