.subckt ldo_bias vin vss nb pb

* BETA MULTIPLIER
XMN1 nb nb vss vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u     $ unit NMOS, 5 uA near moderate inversion
XMN2a pb nb sa vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u    $ four units give K = 4
XMN2b pb nb sa vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMN2c pb nb sa vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMN2d pb nb sa vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XRS sa vss vss rppd w=1u l=80u                                               $ 21 kOhm, Iu near 5 uA at typ
XMP1 pb pb vin vin sg13_hv_pmos w=8u l=2u ad=3.2p as=3.2p pd=16.8u ps=16.8u   $ unit PMOS diode
XMP2 nb pb vin vin sg13_hv_pmos w=8u l=2u ad=3.2p as=3.2p pd=16.8u ps=16.8u   $ returns Iu to the NMOS diode

* START-UP
XMS2 kick vss vin vin sg13_hv_pmos w=0.3u l=100u ad=0.12p as=0.12p pd=1.4u ps=1.4u  $ weak pull-up, under 0.5 uA at 3.6 V
XMS3 kick nb vss vss sg13_hv_nmos w=4u l=1u ad=1.6p as=1.6p pd=8.8u ps=8.8u         $ holds kick low once nb is up
XMS1 pb kick vss vss sg13_hv_nmos w=1u l=1u ad=0.4p as=0.4p pd=2.8u ps=2.8u          $ pulls pb down only in the dead state
.ends ldo_bias
