.subckt bist_leveldown vcore vss a y
* FIRST STAGE
* the gates see VIN, which the HV oxide tolerates
XMP1 ab a vcore vcore sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u $ twice the NMOS for balanced edges on 1.2 V
XMN1 ab a vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u $ light load on the latch output

* OUTPUT STAGE
XMP2 y ab vcore vcore sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u $ drives the sequencer input and its route
XMN2 y ab vss vss sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u $ half the PMOS width
.ends
