.subckt ldo_pass vin vss gate vout
XMP vout gate vin vin sg13_hv_pmos w=2500u l=0.5u ng=100 ad=500p as=520p pd=1290u ps=1316u   $ 20 mA at 1.476 V with the gate near 0.15 V
XRB vout vss vss rhigh w=1u l=80u                                                             $ bleed near 10 uA
.ends ldo_pass
