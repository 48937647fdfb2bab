.subckt ldo_pass vin vss gate vout
XMP vout gate vin vin sg13_hv_pmos w=2000u l=0.4u ng=80 ad=400p as=420p pd=1032u ps=1064u   $ shortest L, a third of the first cut's gate charge; 20 mA at 1.476 V with the gate at 0.05 V
XRB vout vss vss rhigh w=1u l=80u                                                            $ bleed near 10 uA
.ends ldo_pass
