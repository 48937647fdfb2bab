.subckt ldo_gain vin vss nb pb ea vsense vref gate vout pr

* MC1 TO MC3, KC = 4
* The amplifier's path sets the gate's DC balance and is the only one that is not scheduled, so
* Mc1 is degenerated to keep it weak at the crossover.
XMC1 c2 ea s1 vss sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u        $ 4 um by 2 um, under 30 kOhm
XRC1 s1 vss vss rppd w=1u l=112u                                               $ 30 kOhm
XMC2 c2 c2 vin vin sg13_hv_pmos w=32u l=1u ad=12.8p as=12.8p pd=64.8u ps=64.8u    $ low density, for saturation close to VIN
XMC3a gate c2 vin vin sg13_hv_pmos w=32u l=1u ad=12.8p as=12.8p pd=64.8u ps=64.8u
XMC3b gate c2 vin vin sg13_hv_pmos w=32u l=1u ad=12.8p as=12.8p pd=64.8u ps=64.8u
XMC3c gate c2 vin vin sg13_hv_pmos w=32u l=1u ad=12.8p as=12.8p pd=64.8u ps=64.8u
XMC3d gate c2 vin vin sg13_hv_pmos w=32u l=1u ad=12.8p as=12.8p pd=64.8u ps=64.8u

* SINK I2
* In regulation Mc3 carries I2; Mf's Is is returned by its own replica in ldo_discharge. In dropout
* Mc3 turns off and I2 pulls the gate down.
XMND nd nd vss vss sg13_hv_nmos w=8u l=2u ad=3.2p as=3.2p pd=16.8u ps=16.8u       $ low-density diode for I2, at Iu/2
XMNDB nd pb vin vin sg13_hv_pmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMI2a gate nd vss vss sg13_hv_nmos w=16u l=2u ad=6.4p as=6.4p pd=32.8u ps=32.8u    $ I2 = 2 Iu
XMI2b gate nd vss vss sg13_hv_nmos w=16u l=2u ad=6.4p as=6.4p pd=32.8u ps=32.8u

* CHARGE PATH
XCC2 vsense rf cap_cmim w=20u l=20u                                              $ 0.6 pF, for the margin at fast_cold
XRF rf ea vss rppd w=1u l=20u                                                    $ 5 kOhm
XCEA ea vss cap_cmim w=48u l=48u                                                 $ 3.5 pF, the amplifier's dominant pole

* PASS REPLICA
* About 1/500 of the pass device. Its drain is held at vout by a cascode whose gate sits one V_SG
* under vout, so it reads true in dropout and near off.
XMR rd gate vin vin sg13_hv_pmos w=4u l=0.4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMRC rx vcas rd rd sg13_hv_pmos w=4u l=0.4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMLV vcas vcas vout vout sg13_hv_pmos w=4u l=0.4u ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMLS vcas nb vss vss sg13_hv_nmos w=1u l=2u ad=0.4p as=0.4p pd=2.8u ps=2.8u          $ about 1 uA from vout
XMXR rx rx vss vss sg13_hv_nmos w=20u l=2u ad=8p as=8p pd=40.8u ps=40.8u

* The schedule follows the load slowly (the diode's gm against 20 pF, well over 100 ns at light
* load), so during a load edge the fast paths keep most of the strength they had before it. The loop's small-signal margins do not depend on it.
XCRX rx vss cap_cmim w=115u l=115u                                               $ 20 pF
XMXM pr rx vss vss sg13_hv_nmos w=20u l=2u ad=8p as=8p pd=40.8u ps=40.8u
XMPR pr pr vin vin sg13_hv_pmos w=20u l=2u ad=8p as=8p pd=40.8u ps=40.8u

* FAST PROPORTIONAL PATH
* A second input pair whose halves reach the gate with opposite signs, so its DC cancels at any tail
* current. The tail is Iu less a quarter of the replica current, down to a floor of Iu/4. The
* reference half is mirrored twice, because an input device with its drain on the gate would follow
* vref and hold the gate a V_GS under it in dropout.
XMGP gp vsense tg vss sg13_hv_nmos w=40u l=0.45u ad=16p as=16p pd=80.8u ps=80.8u
XMGM gm vref tg vss sg13_hv_nmos w=40u l=0.45u ad=16p as=16p pd=80.8u ps=80.8u
XMPG gp gp vin vin sg13_hv_pmos w=20u l=1u ad=8p as=8p pd=40.8u ps=40.8u
XMPGO gate gp vin vin sg13_hv_pmos w=20u l=1u ad=8p as=8p pd=40.8u ps=40.8u
XMPM gm gm vin vin sg13_hv_pmos w=20u l=1u ad=8p as=8p pd=40.8u ps=40.8u
XMPMO gn gm vin vin sg13_hv_pmos w=20u l=1u ad=8p as=8p pd=40.8u ps=40.8u
XMNM gn gn vss vss sg13_hv_nmos w=10u l=1u ad=4p as=4p pd=20.8u ps=20.8u
XMNMO gate gn vss vss sg13_hv_nmos w=10u l=1u ad=4p as=4p pd=20.8u ps=20.8u
XMTG tg tn vss vss sg13_hv_nmos w=20u l=1u ad=8p as=8p pd=40.8u ps=40.8u
XMTN tn tn vss vss sg13_hv_nmos w=20u l=1u ad=8p as=8p pd=40.8u ps=40.8u
XMTS tn pb vin vin sg13_hv_pmos w=8u l=2u ad=3.2p as=3.2p pd=16.8u ps=16.8u
XMTX tn rx vss vss sg13_hv_nmos w=5u l=2u ad=2p as=2p pd=10.8u ps=10.8u
XMTF tg nb vss vss sg13_hv_nmos w=1u l=2u ad=0.4p as=0.4p pd=2.8u ps=2.8u
.ends ldo_gain
