.subckt ldo_ea vin vss nb pb vref vsense ea

* TAIL AND INPUT PAIR
XMTS tails nb vss vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u     $ split tail, Iu a side
XMTR tailr nb vss vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XRT tails tailr vss rhigh w=1u l=172u                                            $ 120 kOhm cuts gm tenfold for the outer crossover
XMIS1 fs vsense tails vss sg13_hv_nmos w=10u l=2u ad=4p as=4p pd=20.8u ps=20.8u     $ 40 um2 a side keeps offset near 1 mV sigma
XMIS2 fs vsense tails vss sg13_hv_nmos w=10u l=2u ad=4p as=4p pd=20.8u ps=20.8u
XMIR1 fr vref tailr vss sg13_hv_nmos w=10u l=2u ad=4p as=4p pd=20.8u ps=20.8u
XMIR2 fr vref tailr vss sg13_hv_nmos w=10u l=2u ad=4p as=4p pd=20.8u ps=20.8u

* FOLDING SOURCES
XMPS1 fs pb vin vin sg13_hv_pmos w=8u l=2u ad=3.2p as=3.2p pd=16.8u ps=16.8u       $ 2 Iu a side, Iu folds down
XMPS2 fs pb vin vin sg13_hv_pmos w=8u l=2u ad=3.2p as=3.2p pd=16.8u ps=16.8u
XMPR1 fr pb vin vin sg13_hv_pmos w=8u l=2u ad=3.2p as=3.2p pd=16.8u ps=16.8u
XMPR2 fr pb vin vin sg13_hv_pmos w=8u l=2u ad=3.2p as=3.2p pd=16.8u ps=16.8u

* CASCODES
XMCS dm pcas fs vin sg13_hv_pmos w=8u l=2u ad=3.2p as=3.2p pd=16.8u ps=16.8u       $ same density as the bias diode
XMCR ea pcas fr vin sg13_hv_pmos w=8u l=2u ad=3.2p as=3.2p pd=16.8u ps=16.8u

* MIRROR LOAD, A REPLICA OF MC1 AND ITS DEGENERATION
XMMD dm dm sd vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XRMD sd vss vss rppd w=1u l=150u                                                  $ 40 kOhm, as under Mc1
XMMO ea dm so vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XRMO so vss vss rppd w=1u l=150u

* CASCODE BIAS
XRPC vin pa vss rhigh w=1u l=28u                                                  $ 40 kOhm, about 0.2 V across the folding sources
XMPC pcas pcas pa vin sg13_hv_pmos w=8u l=2u ad=3.2p as=3.2p pd=16.8u ps=16.8u
XMNC pcas nb vss vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u
.ends ldo_ea
