.subckt bist_latch vin vss clk en inp inn q
* CLOCK GATING
XMP1 clkb clk vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u $ small NAND, drives one inverter
XMP2 clkb en vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u $ as XMP1
XMN1 clkb clk n1 vss sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u $ doubled for the two-high stack
XMN2 n1 en vss vss sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u $ as XMN1
XMP3 ck clkb vin vin sg13_hv_pmos w=8u l=0.5u ng=2 ad=3.2p as=3.2p pd=16.8u ps=16.8u $ sub-ns edge into the tail, precharge and dummy gates
XMN3 ck clkb vss vss sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u $ half the PMOS width for balanced edges
XMP4 enb en vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u $ static signal, minimum drive
XMN4 enb en vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u $ as XMP4

* TAIL AND INPUT PAIR
XMN5 tail ck vss vss sg13_hv_nmos w=8u l=0.5u ng=2 ad=3.2p as=3.2p pd=16.8u ps=16.8u $ pulls the common source to ground within 1 ns
XMN6 dp inp tail vss sg13_hv_nmos w=15u l=3u ng=2 ad=6p as=6p pd=30.8u ps=30.8u $ 45 um2 for 1.5 mV offset (1 sigma); weak inversion at 0.9 V, slow_cold
XMN7 dn inn tail vss sg13_hv_nmos w=15u l=3u ng=2 ad=6p as=6p pd=30.8u ps=30.8u $ matched to XMN6

* KICKBACK DUMMIES
* Source and drain follow ck, so their channel is present only during reset and
* they hand back the charge that the input devices draw from inp and inn when
* evaluation starts. The 20 kOhm feeds spread their release over the same few
* ns as the input channel forms.
XR1 ck ckp vss rppd w=0.5u l=38u $ 20 kOhm, about 3 ns with the dummy's gate
XR2 ck ckn vss rppd w=0.5u l=38u $ as XR1
XMN8 ckp inp ckp vss sg13_hv_nmos w=5u l=6u ng=1 ad=2p as=2p pd=10.8u ps=10.8u $ two thirds of the input gate area balances the charge 2 to 6 ns into evaluation
XMN9 ckn inn ckn vss sg13_hv_nmos w=5u l=6u ng=1 ad=2p as=2p pd=10.8u ps=10.8u $ as XMN8

* REGENERATIVE PAIRS
* inp above inn pulls dp and then outn down first
XMN10 outn outp dp vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u $ 4 um2 keeps its offset, divided by the input pair's gain, under 1 mV
XMN11 outp outn dn vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u $ matched to XMN10
XMP5 outn outp vin vin sg13_hv_pmos w=4u l=1u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u $ area for offset as XMN10
XMP6 outp outn vin vin sg13_hv_pmos w=4u l=1u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u $ matched to XMP5

* PRECHARGE
XMP7 outn ck vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u $ small: 50 ns to precharge, little charge injection
XMP8 outp ck vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u $ as XMP7
XMP9 dp ck vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u $ as XMP7
XMP10 dn ck vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u $ as XMP7

* OUTPUT INVERTERS
* equal loads on outn and outp whatever the state of the SR latch
XMP11 set outn vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u $ light load on the regenerative nodes
XMN12 set outn vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u $ as XMP11
XMP12 reset outp vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u $ matched to XMP11
XMN13 reset outp vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u $ matched to XMN12

* SR LATCH
* NOR pair; enb holds qi low while en is low. The stacks put the devices that
* are on while idle at the top, which leaves no floating node at the operating
* point.
XMP13 m1 enb vin vin sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u $ three-high stack, widened to switch within 10 ns at 1.65 V
XMP14 m2 reset m1 vin sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u $ as XMP13
XMP15 qi qbi m2 vin sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u $ as XMP13
XMN14 qi reset vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u $ parallel pull-downs need little width
XMN15 qi qbi vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u $ as XMN14
XMN16 qi enb vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u $ as XMN14
XMP16 m3 set vin vin sg13_hv_pmos w=3u l=0.5u ng=1 ad=1.2p as=1.2p pd=6.8u ps=6.8u $ two-high stack
XMP17 qbi qi m3 vin sg13_hv_pmos w=3u l=0.5u ng=1 ad=1.2p as=1.2p pd=6.8u ps=6.8u $ as XMP16
XMN17 qbi set vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u $ as XMN14
XMN18 qbi qi vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u $ as XMN14

* OUTPUT BUFFER
XMP18 q qbi vin vin sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u $ drives bist_leveldown and the route to it
XMN19 q qbi vss vss sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u $ half the PMOS width
.ends
