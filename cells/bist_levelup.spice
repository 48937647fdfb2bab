.subckt bist_levelup vin vcore vss a y
* INPUT INVERTER ON VCORE
XMP1 ab a vcore vcore sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
XMN1 ab a vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u

* CROSS-COUPLED PAIR
* The pull-downs see only vcore on their gates, so they are made several times
* stronger than the long pull-ups to win at slow_cold with VIN at 1.65 V. The
* set side is stacked on a device gated by vcore itself, so a high a cannot
* set y while vcore is absent.
XMN2 n1 a s1 vss sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMN7 s1 vcore vss vss sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMN3 n2 ab vss vss sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMP2 n1 n2 vin vin sg13_hv_pmos w=1u l=1u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
XMP3 n2 n1 vin vin sg13_hv_pmos w=1u l=1u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u

* VCORE-DOWN DETECTOR
* The pull-up is a weak long PMOS, so only tens of nA flow while vcore is up.
* down rises once vcore falls below an NMOS threshold and holds n2 low, which
* keeps y low at power-up and while vcore is absent.
XMP4 down vcore vin vin sg13_hv_pmos w=0.3u l=200u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u
XMN4 down vcore vss vss sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
XMN5 n2 down vss vss sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u

* OUTPUT INVERTER
XMP5 y n1 vin vin sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMN6 y n1 vss vss sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
.ends
