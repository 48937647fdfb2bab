.subckt ldo_pass vin vss gate vout
XMP vout gate vin vin sg13_hv_pmos w=4000u l=0.5u ng=160 ad=800p as=820p pd=2064u ps=2090u   $ 20 mA at 1.45 V with the gate on its 0.35 V floor
XRB vout vss vss rhigh w=1u l=80u                                                             $ bleed near 10 uA
.ends ldo_pass
