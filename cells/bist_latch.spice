.subckt bist_latch vin vss clk en inp inn q
* CLOCK GATING
XMP1 clkb clk vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
XMP2 clkb en vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
XMN1 clkb clk n1 vss sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
XMN2 n1 en vss vss sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
XMP3 ck clkb vin vin sg13_hv_pmos w=8u l=0.5u ng=2 ad=3.2p as=3.2p pd=16.8u ps=16.8u
XMN3 ck clkb vss vss sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMP4 enb en vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
XMN4 enb en vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u

* TAIL AND INPUT PAIR
* 45 um2 per input device for about 1.5 mV of offset (1 sigma); at a common mode
* of 0.9 V the pair is in weak inversion at slow_cold.
XMN5 tail ck vss vss sg13_hv_nmos w=8u l=0.5u ng=2 ad=3.2p as=3.2p pd=16.8u ps=16.8u
XMN6 dp inp tail vss sg13_hv_nmos w=15u l=3u ng=2 ad=6p as=6p pd=30.8u ps=30.8u
XMN7 dn inn tail vss sg13_hv_nmos w=15u l=3u ng=2 ad=6p as=6p pd=30.8u ps=30.8u

* KICKBACK DUMMIES
* Source and drain follow ck, so their channel is present only during reset and
* they hand back the charge that the input devices draw from inp and inn when
* evaluation starts. Two thirds of the input gate area balances the charge over
* the first 2 to 6 ns, when the decision is made, and the 20 kOhm feeds spread
* their release over the same few ns as the input channel forms.
XR1 ck ckp vss rppd w=0.5u l=38u
XR2 ck ckn vss rppd w=0.5u l=38u
XMN8 ckp inp ckp vss sg13_hv_nmos w=5u l=6u ng=1 ad=2p as=2p pd=10.8u ps=10.8u
XMN9 ckn inn ckn vss sg13_hv_nmos w=5u l=6u ng=1 ad=2p as=2p pd=10.8u ps=10.8u

* REGENERATIVE PAIRS
* inp above inn pulls dp and then outn down first
XMN10 outn outp dp vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMN11 outp outn dn vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMP5 outn outp vin vin sg13_hv_pmos w=4u l=1u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMP6 outp outn vin vin sg13_hv_pmos w=4u l=1u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u

* PRECHARGE
XMP7 outn ck vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
XMP8 outp ck vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
XMP9 dp ck vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
XMP10 dn ck vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u

* OUTPUT INVERTERS
* equal loads on outn and outp whatever the state of the SR latch
XMP11 set outn vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
XMN12 set outn vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
XMP12 reset outp vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u
XMN13 reset outp vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u

* SR LATCH
* NOR pair; enb holds qi low while en is low. The stacks put the devices that
* are on while idle at the top, which leaves no floating node at the operating point.
XMP13 m1 enb vin vin sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMP14 m2 reset m1 vin sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMP15 qi qbi m2 vin sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMN14 qi reset vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
XMN15 qi qbi vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
XMN16 qi enb vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
XMP16 m3 set vin vin sg13_hv_pmos w=3u l=0.5u ng=1 ad=1.2p as=1.2p pd=6.8u ps=6.8u
XMP17 qbi qi m3 vin sg13_hv_pmos w=3u l=0.5u ng=1 ad=1.2p as=1.2p pd=6.8u ps=6.8u
XMN17 qbi set vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u
XMN18 qbi qi vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u

* OUTPUT BUFFER
XMP18 q qbi vin vin sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u
XMN19 q qbi vss vss sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u
.ends
