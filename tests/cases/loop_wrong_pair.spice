* The small regulator with Mf's drain on a PMOS pair, which cannot carry Mf's current to the gate.
.include loop_cells.spice

.subckt wrong_dis vin vss nb vsense gate
XCC1 vsense gb cap_cmim w=49u l=49u
XMF sd gf gb vss sg13_hv_nmos w=20u l=0.5u
XMSG gate pg sd vin sg13_hv_pmos w=10u l=0.5u
XMSD vss pd sd vin sg13_hv_pmos w=10u l=0.5u
XMIS gb nb vss vss sg13_hv_nmos w=4u l=2u
XMSF vss gb mbg mbg sg13_hv_pmos w=20u l=1u
XMSB mbg nb vin vin sg13_hv_pmos w=8u l=2u
XMB gf mbg vss vss sg13_hv_nmos w=1u l=4u
XMIB gf nb vin vin sg13_hv_pmos w=8u l=2u
XC0 gf vss cap_cmim w=20u l=20u
.ends wrong_dis

.subckt ldo vin vss vref vout vsense nb
Xea vin vss nb vref vsense ea mini_amp
Xgain vin vss nb ea vsense gate mini_gain
Xdis vin vss nb vsense gate wrong_dis
Xpass vin vss gate vout mini_pass
.ends ldo
