.subckt stress_pair vin vss g a h
XMN a g vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP a g vin vin sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XR1 vin a vss rppd w=0.5u l=2u
XR2 h vin vss rhigh w=0.5u l=2u
XC1 g vss cap_cmim w=5u l=5u
.ends stress_pair
