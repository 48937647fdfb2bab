.subckt bist_load vin vss nb vref vout test en
* CONTROL LOGIC
* active follows en up at once, and stays up after en falls until the load
* current has ramped below about 1% (quiet high). Everything except the
* reference core is gated by it.
XMP1 enb en vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u $ static logic, minimum drive
XMN1 enb en vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u $ as XMP1
XMP2 active enb vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u $ small NAND, drives one inverter and four gates
XMP3 active quiet vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u $ as XMP2
XMN2 active enb n1 vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u $ two-high stack
XMN3 n1 quiet vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u $ as XMN2
XMP4 activeb active vin vin sg13_hv_pmos w=20u l=0.5u ng=4 ad=8p as=8p pd=40.8u ps=40.8u $ drives the drain switches, about 4 pF of gate
XMN4 activeb active vss vss sg13_hv_nmos w=10u l=0.5u ng=2 ad=4p as=4p pd=20.8u ps=20.8u $ half the PMOS width

* charging runs while en is high until the output has reached its final value
XMP5 notfull full vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u $ static logic, minimum drive
XMN5 notfull full vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.2p as=0.2p pd=1.8u ps=1.8u $ as XMP5
XMP6 chargeb en vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u $ small NAND into one switch gate
XMP7 chargeb notfull vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u $ as XMP6
XMN6 chargeb en n2 vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u $ two-high stack
XMN7 n2 notfull vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u $ as XMN6

* REFERENCE INPUT FILTER
* Only gate current is taken from vref. The filter keeps the charge kicked
* out of the amplifier input off the pin.
XR1 vref vfilt vss rhigh w=1u l=135u $ 200 kOhm; with XC1 a 0.4 us filter on a static pin
XC1 vfilt vss cap_cmim w=37u l=37u $ 2 pF absorbs the input's charge kick

* REFERENCE CORE
* Ir = vref/R1 = 12.5 uA in a loop of A1 and P1. It runs while test is high, so the
* mirror line pg (about 11 pF of copies) has the sequencer's settle cycles (8 us)
* to settle before active rises. The tail takes 2.5 ldo_bias units (4u/2u at Iu).
XMN10 tail1 nb tail0 vss sg13_hv_nmos w=10u l=2u ng=5 ad=4p as=4p pd=20.8u ps=20.8u $ 2.5 Iu, about 14 uA at typ, slews pg's 11 pF at 1 V/us
XMN13 tail0 test vss vss sg13_hv_nmos w=20u l=0.5u ng=2 ad=8p as=8p pd=40.8u ps=40.8u $ tail switch, a few mV at 2.5 Iu

* OFF STATE
* With the tail open pg is held at VIN, so every copy is off, and the two
* detector outputs are held high as their pull-ups hold them while idle.
XMP64 pg test vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u $ static pull-up, minimum drive
XMP65 quiet test vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u $ as XMP64
XMP66 full test vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u $ as XMP64
XMN11 pg vfilt tail1 vss sg13_hv_nmos w=8u l=2u ng=2 ad=3.2p as=3.2p pd=16.8u ps=16.8u $ 16 um2: 2.5 mV offset (1 sigma), 0.2% of Ir
XMN12 mirror1 fb1 tail1 vss sg13_hv_nmos w=8u l=2u ng=2 ad=3.2p as=3.2p pd=16.8u ps=16.8u $ matched to XMN11
XMP10 mirror1 mirror1 vin vin sg13_hv_pmos w=10u l=4u ng=5 ad=4p as=4p pd=20.8u ps=20.8u $ long, low gain mirror load
XMP11 pg mirror1 vin vin sg13_hv_pmos w=10u l=4u ng=5 ad=4p as=4p pd=20.8u ps=20.8u $ matched to XMP10
XMP12 fb1 pg vin vin sg13_hv_pmos w=10u l=1u ng=5 ad=4p as=4p pd=20.8u ps=20.8u $ 12.5 uA in five 2.5 uA fingers, the unit of every copy

* Miller compensation across P1, with a nulling resistor
XC2 pg comp1 cap_cmim w=26u l=26u $ 1 pF Miller capacitor of the A1 loop
XR2 comp1 fb1 vss rppd w=1u l=193u $ 50 kOhm puts the zero in the left half plane

* R1, 24 units of 4 kOhm
XR10 fb1 r1 vss rppd w=2.5u l=38.65u
XR11 r1 r2 vss rppd w=2.5u l=38.65u
XR12 r2 r3 vss rppd w=2.5u l=38.65u
XR13 r3 r4 vss rppd w=2.5u l=38.65u
XR14 r4 r5 vss rppd w=2.5u l=38.65u
XR15 r5 r6 vss rppd w=2.5u l=38.65u
XR16 r6 r7 vss rppd w=2.5u l=38.65u
XR17 r7 r8 vss rppd w=2.5u l=38.65u
XR18 r8 r9 vss rppd w=2.5u l=38.65u
XR19 r9 r10 vss rppd w=2.5u l=38.65u
XR20 r10 r11 vss rppd w=2.5u l=38.65u
XR21 r11 r12 vss rppd w=2.5u l=38.65u
XR22 r12 r13 vss rppd w=2.5u l=38.65u
XR23 r13 r14 vss rppd w=2.5u l=38.65u
XR24 r14 r15 vss rppd w=2.5u l=38.65u
XR25 r15 r16 vss rppd w=2.5u l=38.65u
XR26 r16 r17 vss rppd w=2.5u l=38.65u
XR27 r17 r18 vss rppd w=2.5u l=38.65u
XR28 r18 r19 vss rppd w=2.5u l=38.65u
XR29 r19 r20 vss rppd w=2.5u l=38.65u
XR30 r20 r21 vss rppd w=2.5u l=38.65u
XR31 r21 r22 vss rppd w=2.5u l=38.65u
XR32 r22 r23 vss rppd w=2.5u l=38.65u
XR33 r23 vss vss rppd w=2.5u l=38.65u

* MIRROR COPIES
* Copies of P1 in units of 2.5 uA (one 2u finger), each switched at its drain so
* that its gate-source voltage stays that of P1.
XMP20 t_out pg vin vin sg13_hv_pmos w=1800u l=1u ng=900 ad=720p as=720p pd=3600.8u ps=3600.8u $ 2.25 mA copy sets the final current; saturated with x at 1.25 V and VIN at 1.65 V
XMP21 x activeb t_out vin sg13_hv_pmos w=1000u l=0.5u ng=100 ad=400p as=400p pd=2000.8u ps=2000.8u $ drain switch, tens of mV at 2.25 mA
XMP22 hi_out pg vin vin sg13_hv_pmos w=320u l=1u ng=160 ad=128p as=128p pd=640.8u ps=640.8u $ 400 uA, the top of the ramp window at Dw
XMP23 q activeb hi_out vin sg13_hv_pmos w=200u l=0.5u ng=20 ad=80p as=80p pd=400.8u ps=400.8u $ drain switch
XMP24 up_out pg vin vin sg13_hv_pmos w=4u l=1u ng=2 ad=1.6p as=1.6p pd=8.8u ps=8.8u $ 5 uA charge current
XMP25 ramp chargeb up_out vin sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u $ charge switch
XMP26 dn_out pg vin vin sg13_hv_pmos w=4u l=1u ng=2 ad=1.6p as=1.6p pd=8.8u ps=8.8u $ 5 uA feeds the discharge mirror
XMP27 dn_bias activeb dn_out vin sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u $ drain switch
XMP28 a2_out pg vin vin sg13_hv_pmos w=4u l=1u ng=2 ad=1.6p as=1.6p pd=8.8u ps=8.8u $ 5 uA tail for A2
XMP29 tail2 activeb a2_out vin sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u $ drain switch

* RAMP
* 5 uA into 18.75 pF moves the ramp by 0.27 V/us across a 0.3 V window. The
* slope goes as 1/(rppd^2 MIM) and spans 2:1 over the corners.
* The sink is wide so that it stays saturated down to the bottom of the
* window at 0.18 V.
XC3 ramp vss cap_cmim w=112u l=112u $ 18.75 pF ramp capacitor
XMN20 dn_bias dn_bias vss vss sg13_hv_nmos w=20u l=2u ng=2 ad=8p as=8p pd=40.8u ps=40.8u $ wide for a low saturation voltage
XMN21 ramp enb n3 vss sg13_hv_nmos w=10u l=0.5u ng=1 ad=4p as=4p pd=20.8u ps=20.8u $ series switch, wide so the sink keeps its headroom
XMN22 n3 active n4 vss sg13_hv_nmos w=10u l=0.5u ng=1 ad=4p as=4p pd=20.8u ps=20.8u $ as XMN21
XMN23 n4 dn_bias vss vss sg13_hv_nmos w=20u l=2u ng=2 ad=8p as=8p pd=40.8u ps=40.8u $ matched to XMN20
XMN24 ramp activeb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u $ clears the ramp while idle

* VOLTAGE TO CURRENT
* A2 holds the top of R2 (6 units of 200 Ohm) at the ramp, so M2 carries ramp/R2,
* up to 500 uA. The PMOS input pair works from 0 V to about 0.6 V at VIN = 1.65 V,
* and the common-source second stage lets g2 reach the gate drive that M2 needs
* at slow_hot, which the first stage alone cannot give.
XMP40 a2_diode s2 tail2 vin sg13_hv_pmos w=8u l=1u ng=2 ad=3.2p as=3.2p pd=16.8u ps=16.8u $ weak inversion, so the input stays in range at 1.65 V
XMP41 o1 ramp tail2 vin sg13_hv_pmos w=8u l=1u ng=2 ad=3.2p as=3.2p pd=16.8u ps=16.8u $ matched to XMP40
XMN40 a2_diode a2_diode vss vss sg13_hv_nmos w=2u l=2u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u $ mirror load
XMN41 o1 a2_diode vss vss sg13_hv_nmos w=2u l=2u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u $ matched to XMN40
XMP45 g2_out pg vin vin sg13_hv_pmos w=40u l=1u ng=20 ad=16p as=16p pd=80.8u ps=80.8u $ 50 uA load of the second stage, drives M2's 8 pF
XMP46 g2 activeb g2_out vin sg13_hv_pmos w=20u l=0.5u ng=2 ad=8p as=8p pd=40.8u ps=40.8u $ drain switch
XMN47 g2 o1 vss vss sg13_hv_nmos w=50u l=1u ng=25 ad=20p as=20p pd=100.8u ps=100.8u $ second stage, g2 swings to VIN - 0.25 V
XC4 g2 comp2 cap_cmim w=26u l=26u $ 1 pF Miller capacitor of A2, below M2's gate pole
XR4 comp2 o1 vss rppd w=1u l=19u $ 5 kOhm nulling resistor, about 1/gm of the second stage
XMN42 g2 activeb vss vss sg13_hv_nmos w=10u l=0.5u ng=1 ad=4p as=4p pd=20.8u ps=20.8u $ holds M2 off while idle
XMN43 dx g2 s2 vss sg13_hv_nmos w=1600u l=1u ng=200 ad=640p as=640p pd=3200.8u ps=3200.8u $ wide, weak inversion: low gate drive for the headroom at slow_hot
XR40 s2 s2a vss rppd w=50u l=38.65u
XR41 s2a s2b vss rppd w=50u l=38.65u
XR42 s2b s2c vss rppd w=50u l=38.65u
XR43 s2c s2d vss rppd w=50u l=38.65u
XR44 s2d s2e vss rppd w=50u l=38.65u
XR45 s2e vss vss rppd w=50u l=38.65u

* M2's current is copied from its PMOS load and subtracted from the 400 uA copy
* at q; the rest, max(400 uA - ramp/R2, 0), flows in Dw.
XMP42 dx dx vin vin sg13_hv_pmos w=800u l=2u ng=400 ad=320p as=320p pd=1600.8u ps=1600.8u $ M2's load, 400 fingers for up to 500 uA
XMP43 m_out dx vin vin sg13_hv_pmos w=800u l=2u ng=400 ad=320p as=320p pd=1600.8u ps=1600.8u $ copy of M2's current
XMP44 dm activeb m_out vin sg13_hv_pmos w=200u l=0.5u ng=20 ad=80p as=80p pd=400.8u ps=400.8u $ drain switch
XMN44 dm dm vss vss sg13_hv_nmos w=400u l=2u ng=50 ad=160p as=160p pd=800.8u ps=800.8u $ mirror for M2's current
XMN45 q dm vss vss sg13_hv_nmos w=400u l=2u ng=50 ad=160p as=160p pd=800.8u ps=800.8u $ matched to XMN44
XMN46 q q vss vss sg13_hv_nmos w=200u l=1u ng=50 ad=80p as=80p pd=400.8u ps=400.8u $ Dw, 50 fingers of 4u/1u

* FLOOR ON Q
* Once the ramp passes the window M2 outruns the 400 uA copy and q would fall to
* 0 V, so the fall would start late and then catch up. Mq holds q where a Dw
* finger carries about 10 nA (0.2% of its full scale); the stack is 0.25 uA into
* 25 Dw fingers.
XMP62 vq pg vin vin sg13_hv_pmos w=2u l=10u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u $ about 0.25 uA into the replica stack
XMN62 vq vq vq2 vss sg13_hv_nmos w=10u l=1u ng=1 ad=4p as=4p pd=20.8u ps=20.8u $ replica of Mq at its working density
XMN63 vq2 vq2 vss vss sg13_hv_nmos w=100u l=1u ng=25 ad=40p as=40p pd=200.8u ps=200.8u $ 25 Dw fingers set Dw's floor near 10 nA
XC62 vq vss cap_cmim w=26u l=26u $ 1 pF holds vq
XMP63 q_in activeb vin vin sg13_hv_pmos w=20u l=0.5u ng=2 ad=8p as=8p pd=40.8u ps=40.8u $ drain switch
XMN64 q_in vq q vss sg13_hv_nmos w=100u l=1u ng=10 ad=40p as=40p pd=200.8u ps=200.8u $ Mq, ten times its replica: about 5 uA for the 500 Dw fingers' floor

* OUTPUT STEERING
* Nine times Dw is taken from the 2.25 mA copy at x and D1 gets the rest, which
* is zero below the ramp window and exactly 2.25 mA above it. The cascode on vc
* holds the sink's drain near q, so the 9:1 ratio does not move with x.
XMN50 y q vss vss sg13_hv_nmos w=1800u l=1u ng=450 ad=720p as=720p pd=3600.8u ps=3600.8u $ 450 Dw fingers
XMN66 x vc y vss sg13_hv_nmos w=1800u l=0.5u ng=200 ad=720p as=720p pd=3600.8u ps=3600.8u $ cascode, holds y near q
XMN51 x x vss vss sg13_hv_nmos w=100u l=0.8u ng=50 ad=40p as=40p pd=200.8u ps=200.8u $ D1, 50 fingers: the output is 10.1 times D1, so x has the current to follow the edge's first nanoseconds
XMN52 x xreset vss vss sg13_hv_nmos w=200u l=0.5u ng=20 ad=80p as=80p pd=400.8u ps=400.8u $ clears x while idle, and holds it under the charge that t_out dumps when XMP21 closes

* Cascode bias: 5 uA into a replica of the cascode on one Dw finger.
XMP67 vc pg vin vin sg13_hv_pmos w=4u l=1u ng=2 ad=1.6p as=1.6p pd=8.8u ps=8.8u $ 5 uA, charges the cascode's 5 pF of gate within a microsecond
XMN67 vc vc vc2 vss sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u $ the cascode's finger density at 5 uA
XMN68 vc2 vc2 vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u $ one Dw finger

* While Dw's gate charges after active rises, the 2.25 mA copy is dumped by the
* reset switch, which is released about 200 ns later and closed at once.
XR50 active late vss rhigh w=1u l=200u $ about 200 ns with XC50
XC50 late vss cap_cmim w=26u l=26u $ 1 pF
XMP50 xreset active vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u $ small NAND
XMP51 xreset late vin vin sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u $ as XMP50
XMN54 xreset active n5 vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u $ two-high stack
XMN55 n5 late vss vss sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.4p as=0.4p pd=2.8u ps=2.8u $ as XMN54

* FLOOR ON X
* Below the ramp window the sink exceeds 2.25 mA. Mk then feeds the difference,
* as far as it can, and holds x where a D1 finger carries about 3 nA, so the
* output stands at about 1.5 uA before the edge instead of 0 V on its gate. The
* replica stack (about 0.25 uA into 83 D1 fingers) starts with the reference
* core; Mk is fed once x is released. The 1 pF on vk keeps Mk's gate from
* being bootstrapped up with x.
XMP56 vk pg vin vin sg13_hv_pmos w=2u l=10u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u $ about 0.25 uA into the replica stack
XMN56 vk vk vk2 vss sg13_hv_nmos w=15u l=1u ng=2 ad=6p as=6p pd=30.8u ps=30.8u $ replica of Mk at its working density
XMN57 vk2 vk2 vss vss sg13_hv_nmos w=166u l=0.8u ng=83 ad=66.4p as=66.4p pd=332.8u ps=332.8u $ 83 D1 fingers set the floor near 3 nA a finger
XC56 vk vss cap_cmim w=26u l=26u $ 1 pF holds vk
XMP58 k_in xreset vin vin sg13_hv_pmos w=10u l=0.5u ng=1 ad=4p as=4p pd=20.8u ps=20.8u $ feeds Mk once x is released
XMN59 k_in vk x vss sg13_hv_nmos w=100u l=1u ng=10 ad=40p as=40p pd=200.8u ps=200.8u $ Mk, 1.65 uA of floor at the edge; small, so x carries little of its capacitance

* OUTPUT DEVICE
* 505 fingers of D1, 10.1 times D1, for 22.6 mA at typ, which centres the rppd
* spread in 20 to 25.5 mA. D1's drain sits at x (1.0 to 1.25 V over the
* corners) and the output's at vout; 0.8 um channels keep that mismatch under 1%.
XMN53 vout x vss vss sg13_hv_nmos w=1010u l=0.8u ng=505 ad=404p as=404p pd=2020.8u ps=2020.8u $ 505 D1 fingers

* DETECTORS
* The pull-ups run with the reference core and draw current only while
* their detector conducts. quiet rises when a D1 finger carries less than 0.5 uA
* (0.25 mA at the output). full rises when a Dw finger is below 0.25 uA, 15 mV
* of ramp short of the final value; the ramp runs on past it while the detector
* switches, and Dw is down at its floor by then. The cascode keeps the swing of
* full off q, where it would kink the fall.
XMN60 quiet x vss vss sg13_hv_nmos w=10u l=0.8u ng=5 ad=4p as=4p pd=20.8u ps=20.8u $ five D1 fingers
XMP60 quiet pg vin vin sg13_hv_pmos w=2u l=1u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u $ 2.5 uA threshold, 0.5 uA a finger
XMN61 full_c q vss vss sg13_hv_nmos w=40u l=1u ng=10 ad=16p as=16p pd=80.8u ps=80.8u $ ten Dw fingers
XMN65 full vk full_c vss sg13_hv_nmos w=40u l=0.5u ng=4 ad=16p as=16p pd=80.8u ps=80.8u $ cascode isolates q from the detector swing
XMP61 full pg vin vin sg13_hv_pmos w=2u l=1u ng=1 ad=0.8p as=0.8p pd=4.8u ps=4.8u $ 2.5 uA threshold, 0.25 uA a finger
.ends
