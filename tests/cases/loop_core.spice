* Small regulator of the redesigned core for the loop model's role finder and lumping: one device a
* role, so that every role is found once. Not a working circuit.
.include loop_cells.spice

.subckt core_amp vin vss nb pb vref vsense ea excess
XMT tail nb vss vss sg13_hv_nmos w=4u l=2u
XMIS fs vsense tail vss sg13_hv_nmos w=10u l=2u
XMIR fr vref tail vss sg13_hv_nmos w=10u l=2u
XMPS fs pb vin vin sg13_hv_pmos w=8u l=2u
XMPR fr pb vin vin sg13_hv_pmos w=8u l=2u
XMCS dm pcas fs vin sg13_hv_pmos w=8u l=4u
XMCR ea pcas fr vin sg13_hv_pmos w=8u l=4u
XMCE excess pcas fr vin sg13_hv_pmos w=8u l=4u       $ the fold's second output
XMMD dm dm vss vss sg13_hv_nmos w=3u l=3u
XNMO ea ncas co vss sg13_hv_nmos w=4u l=2u           $ cascode over the mirror output
XMMO co dm vss vss sg13_hv_nmos w=3u l=3u
XNME excess ncas ce vss sg13_hv_nmos w=4u l=2u
XMME ce dm vss vss sg13_hv_nmos w=3u l=3u
XMEX excess excess vss vss sg13_hv_nmos w=1u l=2u
.ends core_amp

.subckt core_gain vin vss nb pb ea vsense vref gate
XMC1 c2 ea s1 vss sg13_hv_nmos w=4u l=2u
XRC1 s1 vss vss rppd w=1u l=112u
XMC2 c2 c2 vin vin sg13_hv_pmos w=32u l=1u
XMC3 gate c2 vin vin sg13_hv_pmos w=32u l=1u
XMI2 gate nb vss vss sg13_hv_nmos w=16u l=2u
XCC2 vsense rf cap_cmim w=26u l=26u
XRF rf ea vss rppd w=1u l=20u
XCEA ea vss cap_cmim w=48u l=48u

* FAST PAIR
XMGP gp vsense tg vss sg13_hv_nmos w=40u l=0.45u
XMGM gm vref tg vss sg13_hv_nmos w=40u l=0.45u
XMPG gp gp vin vin sg13_hv_pmos w=20u l=1u
XMPGO gate gp vin vin sg13_hv_pmos w=20u l=1u
XMPM gm gm vin vin sg13_hv_pmos w=20u l=1u
XMPMO gn gm vin vin sg13_hv_pmos w=20u l=1u
XMNM gn gn vss vss sg13_hv_nmos w=10u l=1u
XMNMO gate gn vss vss sg13_hv_nmos w=10u l=1u
XMTG tg nb vss vss sg13_hv_nmos w=20u l=1u
.ends core_gain

.subckt core_dis vin vss nb pb vsense gate
XCC1 vsense gb cap_cmim w=82u l=82u
XMF gate ca gb vss sg13_hv_nmos w=48u l=1u
XMIS gb nb vss vss sg13_hv_nmos w=4u l=2u
XMD vin cx gb vss sg13_hv_nmos w=144u l=1u
XMK gb kx vss vss sg13_hv_nmos w=144u l=1u
XMKD kx kx vss vss sg13_hv_nmos w=6u l=1u
XMKB kx pb vin vin sg13_hv_pmos w=8u l=2u
XMA ca ca vbase vss sg13_hv_nmos w=6u l=1u
XMAB ca pb vin vin sg13_hv_pmos w=5u l=2u
XMX cx cx vbase vss sg13_hv_nmos w=6u l=1u
XMXB cx pb vin vin sg13_hv_pmos w=5u l=2u
XMXS vbase kx vss vss sg13_hv_nmos w=6u l=1u
XMFR fp ca vbase vss sg13_hv_nmos w=6u l=1u
XMPF fp fp vin vin sg13_hv_pmos w=4u l=1u
XMPFO gate fp vin vin sg13_hv_pmos w=32u l=1u
XMSF vss gb mbg mbg sg13_hv_pmos w=80u l=1u
XMSB mbg pb vin vin sg13_hv_pmos w=8u l=2u
XMB vbase mbg vss vss sg13_hv_nmos w=2u l=1u
XC0 vbase vss cap_cmim w=58u l=58u
.ends core_dis

.subckt ldo vin vss vref vout vsense nb
Xea vin vss nb pb vref vsense ea excess core_amp
Xgain vin vss nb pb ea vsense vref gate core_gain
Xdis vin vss nb pb vsense gate core_dis
Xpass vin vss gate vout mini_pass
.ends ldo
