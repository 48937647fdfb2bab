.subckt ldo_pass vin vss gate vout
XMP vout gate vin vin sg13_hv_pmos w=2000u l=0.4u ng=80 ad=400p as=420p pd=1032u ps=1064u   $ shortest L, a third of the first cut's gate charge; 20 mA at 1.476 V with the gate at 0.05 V
XRB vout tap vss rhigh w=1u l=54u                                                            $ bleed near 10 uA with XRBT below it
XRBT tap vss vss rhigh w=1u l=26u                                                            $ holds tap at 0.39 V, 26/80 of vout
* HOT BLEED
* At no load the pass device runs on the bleed alone, and at 125 C its weak-inversion g_m is too
* low to follow the first 40 ns of a 20 mA/us edge (98 mV under at slow_hot). MH is in weak
* inversion from tap: about 2.5 uA at typ and 27 C, within the quiescent budget, and tens of uA at
* 125 C, as its threshold falls and kT/q rises (iq bench, hot_bleed_ua). It carries no signal of its own.
XMH vout tap vss vss sg13_hv_nmos w=8000u l=2u ng=40 ad=1680p as=1760p pd=8400u ps=8800u    $ 2.5 uA at typ, 40 uA at slow_hot, 225 uA at fast_hot
.ends ldo_pass
