* The small regulator with Mf and Mc3 each behind a steering pair, the main path's gate branch in two fingers.
.include loop_cells.spice

.subckt steered_gain vin vss nb ea vsense gate
XMC1 c2 ea s1 vss sg13_hv_nmos w=4u l=2u
XRC1 s1 vss vss rppd w=1u l=150u
XMC2 c2 c2 vin vin sg13_hv_pmos w=32u l=2u
XMC3 sm c2 vin vin sg13_hv_pmos w=32u l=2u
XMGG1 gate pg sm vin sg13_hv_pmos w=8u l=0.5u
XMGG2 gate pg sm vin sg13_hv_pmos w=8u l=0.5u
XMGD vss pd sm vin sg13_hv_pmos w=16u l=0.5u
XMI2 gate nb vss vss sg13_hv_nmos w=4u l=2u
XCC2 vsense rf cap_cmim w=126u l=126u
XRF rf ea vss rppd w=1u l=20u
.ends steered_gain

.subckt steered_dis vin vss nb vsense gate
XCC1 vsense gb cap_cmim w=49u l=49u
XMF sd gf gb vss sg13_hv_nmos w=20u l=0.5u
XMSG gate ng sd vss sg13_hv_nmos w=10u l=0.5u
XMSD vin nd sd vss sg13_hv_nmos w=10u l=0.5u
XMIS gb nb vss vss sg13_hv_nmos w=4u l=2u
XMSF vss gb mbg mbg sg13_hv_pmos w=20u l=1u
XMSB mbg nb vin vin sg13_hv_pmos w=8u l=2u
XMB gf mbg vss vss sg13_hv_nmos w=1u l=4u
XMIB gf nb vin vin sg13_hv_pmos w=8u l=2u
XC0 gf vss cap_cmim w=20u l=20u
.ends steered_dis

.subckt ldo vin vss vref vout vsense nb
Xea vin vss nb vref vsense ea mini_amp
Xgain vin vss nb ea vsense gate steered_gain
Xdis vin vss nb vsense gate steered_dis
Xpass vin vss gate vout mini_pass
.ends ldo
