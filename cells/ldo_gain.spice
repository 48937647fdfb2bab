.subckt ldo_gain vin vss nb pb ea vsense gate

* MC1 WITH DEGENERATION
XMC1 c2 ea s1 vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u       $ same as the amplifier's mirror diode
XRC1 s1 vss vss rppd w=1u l=150u                                              $ 40 kOhm cuts g_mc1 about fivefold

* MIRROR, KC = 1
* Mc2, Mc3 and the pull-ups are four times wider than the bias units. Near weak inversion they stay
* saturated up to 0.15 V from VIN, so the gate can shut the pass device at 125 C and VIN = 1.65 V.
XMC2 c2 c2 vin vin sg13_hv_pmos w=32u l=2u ad=12.8p as=12.8p pd=64.8u ps=64.8u
XMC3 gate c2 vin vin sg13_hv_pmos w=32u l=2u ad=12.8p as=12.8p pd=64.8u ps=64.8u

* FIXED PULL-UP
XMUN pw nb vss vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u       $ Iu into the wide diode
XMUD pw pw vin vin sg13_hv_pmos w=32u l=2u ad=12.8p as=12.8p pd=64.8u ps=64.8u   $ low-density diode for the pull-ups
XMU1 gate pw vin vin sg13_hv_pmos w=32u l=2u ad=12.8p as=12.8p pd=64.8u ps=64.8u  $ with Mc3, 7 Iu balances I2 and Is
XMU2 gate pw vin vin sg13_hv_pmos w=32u l=2u ad=12.8p as=12.8p pd=64.8u ps=64.8u
XMU3 gate pw vin vin sg13_hv_pmos w=32u l=2u ad=12.8p as=12.8p pd=64.8u ps=64.8u
XMU4 gate pw vin vin sg13_hv_pmos w=32u l=2u ad=12.8p as=12.8p pd=64.8u ps=64.8u
XMU5 gate pw vin vin sg13_hv_pmos w=32u l=2u ad=12.8p as=12.8p pd=64.8u ps=64.8u
XMU6 gate pw vin vin sg13_hv_pmos w=32u l=2u ad=12.8p as=12.8p pd=64.8u ps=64.8u

* SINK I2
XMI2a gate nb vss vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u     $ 4 Iu, pulls the gate down to 0.15 V in dropout
XMI2b gate nb vss vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMI2c gate nb vss vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMI2d gate nb vss vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u

* CHARGE PATH
XCC2 vsense rf cap_cmim w=126u l=126u                                          $ 24 pF, outer crossover below the fast loop at no load
XRF rf ea vss rppd w=1u l=20u                                                  $ 5 kOhm
.ends ldo_gain
