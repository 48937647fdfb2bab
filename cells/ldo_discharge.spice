.subckt ldo_discharge vin vss nb pb vsense gate

* SENSE CAPACITOR AND COMMON-GATE MF
XCC1 vsense gb cap_cmim w=49u l=49u                                            $ 3.6 pF, the most that keeps 45 degrees at 20 mA
XMF gate gf gb vss sg13_hv_nmos w=20u l=0.5u ad=8p as=8p pd=40.8u ps=40.8u      $ wide and short for a low input resistance
XMIS1 gb nb vss vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u      $ Is = 3 Iu, sets g_mf
XMIS2 gb nb vss vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMIS3 gb nb vss vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u

* FOLLOWER INTO MB
XMSF vss gb mbg mbg sg13_hv_pmos w=20u l=1u ad=8p as=8p pd=40.8u ps=40.8u       $ own well, no body effect
XMSB mbg pb vin vin sg13_hv_pmos w=8u l=2u ad=3.2p as=3.2p pd=16.8u ps=16.8u    $ follower bias, Iu

* LOCAL FEEDBACK MB
XMB gf mbg vss vss sg13_hv_nmos w=1u l=4u ad=0.4p as=0.4p pd=2.8u ps=2.8u       $ weak, so gb sits 0.25 to 0.5 V up
XMIB gf pb vin vin sg13_hv_pmos w=8u l=2u ad=3.2p as=3.2p pd=16.8u ps=16.8u     $ Ib = Iu
XC0 gf vss cap_cmim w=20u l=20u                                                $ about 0.6 pF, local loop's dominant pole
.ends ldo_discharge
