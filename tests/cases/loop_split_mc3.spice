* The small regulator with Mc3 in two fingers, one on the gate and one behind a steering pair.
.include loop_cells.spice

.subckt split_gain vin vss nb ea vsense gate
XMC1 c2 ea s1 vss sg13_hv_nmos w=4u l=2u
XRC1 s1 vss vss rppd w=1u l=150u
XMC2 c2 c2 vin vin sg13_hv_pmos w=32u l=2u
XMC3A gate c2 vin vin sg13_hv_pmos w=16u l=2u
XMC3B sm c2 vin vin sg13_hv_pmos w=16u l=2u
XMGG gate pg sm vin sg13_hv_pmos w=8u l=0.5u
XMGD vss pd sm vin sg13_hv_pmos w=8u l=0.5u
XMI2 gate nb vss vss sg13_hv_nmos w=4u l=2u
XCC2 vsense rf cap_cmim w=126u l=126u
XRF rf ea vss rppd w=1u l=20u
.ends split_gain

.subckt ldo vin vss vref vout vsense nb
Xea vin vss nb vref vsense ea mini_amp
Xgain vin vss nb ea vsense gate split_gain
Xdis vin vss nb vsense gate mini_dis
Xpass vin vss gate vout mini_pass
.ends ldo
