* The small regulator with an amplifier whose reference-side fold also feeds a second output, and
* whose mirror output is cascoded. The role finder must take the mirror under the cascode.
.include loop_cells.spice

.subckt split_amp vin vss nb vref vsense ea
XMT1 tail nb vss vss sg13_hv_nmos w=4u l=2u
XMI1 fs vsense tail vss sg13_hv_nmos w=10u l=2u
XMI2 fr vref tail vss sg13_hv_nmos w=10u l=2u
XMPS fs nb vin vin sg13_hv_pmos w=8u l=2u
XMPR fr nb vin vin sg13_hv_pmos w=8u l=2u
XMCS dm pcas fs vin sg13_hv_pmos w=8u l=4u
XMCR ea pcas fr vin sg13_hv_pmos w=8u l=4u
XMCE excess pcas fr vin sg13_hv_pmos w=8u l=4u
XMMD dm dm vss vss sg13_hv_nmos w=3u l=3u
XNMO ea ncas co vss sg13_hv_nmos w=4u l=2u
XMMO co dm vss vss sg13_hv_nmos w=3u l=3u
XNME excess ncas ce vss sg13_hv_nmos w=4u l=2u
XMME ce dm vss vss sg13_hv_nmos w=3u l=3u
.ends split_amp

.subckt ldo vin vss vref vout vsense nb
Xea vin vss nb vref vsense ea split_amp
Xgain vin vss nb ea vsense gate mini_gain
Xdis vin vss nb vsense gate mini_dis
Xpass vin vss gate vout mini_pass
.ends ldo
