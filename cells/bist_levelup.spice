.subckt bist_levelup vin vcore vss a y
* INPUT INVERTER ON VCORE
XMP1 ab a vcore vcore sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u $ twice the NMOS for balanced edges on 1.2 V
XMN1 ab a vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u $ drives one pull-down

* CROSS-COUPLED PAIR
* The set side is stacked on a device gated by vcore itself, so a high a cannot
* set y while vcore is absent.
XMN2 n1 a s1 vss sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u $ overpowers XMP2 with only 1.2 V of gate drive at slow_cold
XMN7 s1 vcore vss vss sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u $ as wide as XMN2 so the stack keeps its strength
XMN3 n2 ab vss vss sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u $ as XMN2
XMP2 n1 n2 vin vin sg13_hv_pmos w=1u l=1u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u $ narrow and long so the pull-downs win
XMP3 n2 n1 vin vin sg13_hv_pmos w=1u l=1u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u $ as XMP2

* VCORE-DOWN DETECTOR
* down rises once vcore falls below an NMOS threshold (0.65 to 0.8 V over the
* corners) and holds n2 low, which keeps y low at power-up and while vcore is
* absent.
XMP4 down vcore vin vin sg13_hv_pmos w=0.3u l=200u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u $ 200 um long: under 0.2 uA while vcore is up
XMN4 down vcore vss vss sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u $ outruns the weak pull-up above threshold
XMN5 n2 down vss vss sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u $ holds n2 against XMP3

* OUTPUT INVERTER
XMP5 y n1 vin vin sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u $ drives the clock inputs of two latches
XMN6 y n1 vss vss sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u $ half the PMOS width
.ends
