.subckt ldo_ea vin vss nb pb vref vsense ea excess

* TAIL AND INPUT PAIR
XMT1 tail nb vss vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u      $ one tail of 2 Iu
XMT2 tail nb vss vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMIS1 fs vsense tail vss sg13_hv_nmos w=10u l=2u ad=4p as=4p pd=20.8u ps=20.8u     $ 40 um2 a side keeps offset near 1 mV sigma
XMIS2 fs vsense tail vss sg13_hv_nmos w=10u l=2u ad=4p as=4p pd=20.8u ps=20.8u
XMIR1 fr vref tail vss sg13_hv_nmos w=10u l=2u ad=4p as=4p pd=20.8u ps=20.8u
XMIR2 fr vref tail vss sg13_hv_nmos w=10u l=2u ad=4p as=4p pd=20.8u ps=20.8u

* FOLDING SOURCES
* 2.5 Iu a side against the 2 Iu tail, so a fold never drops below Iu/2 and the mirror diode
* stays biased through a full swing. The half unit is two units in series.
XMPS1 fs pb vin vin sg13_hv_pmos w=8u l=2u ad=3.2p as=3.2p pd=16.8u ps=16.8u
XMPS2 fs pb vin vin sg13_hv_pmos w=8u l=2u ad=3.2p as=3.2p pd=16.8u ps=16.8u
XMPS3 fs pb ps vin sg13_hv_pmos w=8u l=2u ad=3.2p as=3.2p pd=16.8u ps=16.8u
XMPS4 ps pb vin vin sg13_hv_pmos w=8u l=2u ad=3.2p as=3.2p pd=16.8u ps=16.8u
XMPR1 fr pb vin vin sg13_hv_pmos w=8u l=2u ad=3.2p as=3.2p pd=16.8u ps=16.8u
XMPR2 fr pb vin vin sg13_hv_pmos w=8u l=2u ad=3.2p as=3.2p pd=16.8u ps=16.8u
XMPR3 fr pb pr vin sg13_hv_pmos w=8u l=2u ad=3.2p as=3.2p pd=16.8u ps=16.8u
XMPR4 pr pb vin vin sg13_hv_pmos w=8u l=2u ad=3.2p as=3.2p pd=16.8u ps=16.8u

* CASCODES
* Units of 8u/4u at Iu/2, the bias diode's density. A third of the reference side's fold
* reaches ea and two thirds go to the second output.
XMCS1 dm pcas fs vin sg13_hv_pmos w=8u l=4u ad=3.2p as=3.2p pd=16.8u ps=16.8u
XMCS2 dm pcas fs vin sg13_hv_pmos w=8u l=4u ad=3.2p as=3.2p pd=16.8u ps=16.8u
XMCS3 dm pcas fs vin sg13_hv_pmos w=8u l=4u ad=3.2p as=3.2p pd=16.8u ps=16.8u
XMCR ea pcas fr vin sg13_hv_pmos w=8u l=4u ad=3.2p as=3.2p pd=16.8u ps=16.8u
XMCE1 excess pcas fr vin sg13_hv_pmos w=8u l=4u ad=3.2p as=3.2p pd=16.8u ps=16.8u
XMCE2 excess pcas fr vin sg13_hv_pmos w=8u l=4u ad=3.2p as=3.2p pd=16.8u ps=16.8u

* MIRROR LOAD
* Units of 3u/3u over 80 kOhm at Iu/2, each half of Mc1 and its degeneration at the same density.
* Three units form the diode.
XMMD1 dm dm sd1 vss sg13_hv_nmos w=3u l=3u ad=1.2p as=1.2p pd=6.8u ps=6.8u
XRMD1 sd1 vss vss rppd w=1u l=300u
XMMD2 dm dm sd2 vss sg13_hv_nmos w=3u l=3u ad=1.2p as=1.2p pd=6.8u ps=6.8u
XRMD2 sd2 vss vss rppd w=1u l=300u
XMMD3 dm dm sd3 vss sg13_hv_nmos w=3u l=3u ad=1.2p as=1.2p pd=6.8u ps=6.8u
XRMD3 sd3 vss vss rppd w=1u l=300u
XNMO ea ncas co vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMMO co dm so vss sg13_hv_nmos w=3u l=3u ad=1.2p as=1.2p pd=6.8u ps=6.8u
XRMO so vss vss rppd w=1u l=300u

* SECOND OUTPUT
* excess carries a current in proportion to the input's distance from the loop's own level, is zero
* at that level and shares the amplifier's offset. It feeds ldo_assist.
XNME1 excess ncas ce1 vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMME1 ce1 dm se1 vss sg13_hv_nmos w=3u l=3u ad=1.2p as=1.2p pd=6.8u ps=6.8u
XRME1 se1 vss vss rppd w=1u l=300u
XNME2 excess ncas ce2 vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMME2 ce2 dm se2 vss sg13_hv_nmos w=3u l=3u ad=1.2p as=1.2p pd=6.8u ps=6.8u
XRME2 se2 vss vss rppd w=1u l=300u

* CASCODE BIAS
XRPC vin pa vss rhigh w=1u l=56u                                                  $ 80 kOhm, about 0.2 V across the folding sources at Iu/2
XMPC pcas pcas pa vin sg13_hv_pmos w=8u l=4u ad=3.2p as=3.2p pd=16.8u ps=16.8u     $ a cascode unit at its current
XMNC pcas nb vss vss sg13_hv_nmos w=4u l=4u ad=1.6p as=1.6p pd=8.8u ps=8.8u       $ about Iu/2

* MIRROR CASCODE BIAS
* The mirror outputs are cascoded so that ea and excess, at different levels, draw the same current.
XMPN ncas pb vin vin sg13_hv_pmos w=8u l=4u ad=3.2p as=3.2p pd=16.8u ps=16.8u     $ about Iu/2
XMNN ncas ncas nr vss sg13_hv_nmos w=8u l=4u ad=3.2p as=3.2p pd=16.8u ps=16.8u     $ the cascodes' density, at Iu/2
XRNN nr vss vss rppd w=1u l=750u                                                  $ 200 kOhm sets about 0.3 V across the mirror outputs
.ends ldo_ea
