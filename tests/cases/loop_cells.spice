* Cells of a small regulator for the loop model's reader and role finder: one device a role,
* with the kit's device names, so that every role is found once. Not a working circuit.

.subckt mini_amp vin vss nb vref vsense ea
XMT1 ts nb vss vss sg13_hv_nmos w=4u l=2u
XMT2 tr nb vss vss sg13_hv_nmos w=4u l=2u
XRT ts tr vss rhigh w=1u l=172u                   $ split tail
XMI1 fs vsense ts vss sg13_hv_nmos w=10u l=2u
XMI2 fr vref tr vss sg13_hv_nmos
+ w=10u l=2u                                      ; continued line
XMPS fs nb vin vin sg13_hv_pmos w=8u l=2u
XMPR fr nb vin vin sg13_hv_pmos w=8u l=2u
XMCS dm nb fs vin sg13_hv_pmos w=8u l=2u
XMCR ea nb fr vin sg13_hv_pmos w=8u l=2u
XMMD dm dm vss vss sg13_hv_nmos w=4u l=2u
XMMO ea dm vss vss sg13_hv_nmos w=4u l=2u
.ends mini_amp

.subckt mini_gain vin vss nb ea vsense gate
XMC1 c2 ea s1 vss sg13_hv_nmos w=4u l=2u
XRC1 s1 vss vss rppd w=1u l=150u
XMC2 c2 c2 vin vin sg13_hv_pmos w=32u l=2u
XMC3 gate c2 vin vin sg13_hv_pmos w=32u l=2u
XMI2 gate nb vss vss sg13_hv_nmos w=4u l=2u
XCC2 vsense rf cap_cmim w=126u l=126u
XRF rf ea vss rppd w=1u l=20u
.ends mini_gain

.subckt mini_dis vin vss nb vsense gate
XCC1 vsense gb cap_cmim w=49u l=49u
XMF gate gf gb vss sg13_hv_nmos w=20u l=0.5u
XMIS gb nb vss vss sg13_hv_nmos w=4u l=2u
XMSF vss gb mbg mbg sg13_hv_pmos w=20u l=1u
XMSB mbg nb vin vin sg13_hv_pmos w=8u l=2u
XMB gf mbg vss vss sg13_hv_nmos w=1u l=4u
XMIB gf nb vin vin sg13_hv_pmos w=8u l=2u
XC0 gf vss cap_cmim w=20u l=20u
.ends mini_dis

.subckt mini_pass vin vss gate vout
XMP vout gate vin vin sg13_hv_pmos w=4000u l=0.5u ng=160
XRB vout vss vss rhigh w=1u l=80u
.ends mini_pass
