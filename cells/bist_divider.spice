.subckt bist_divider vss vout en div
* UNIT RESISTORS
* Twelve equal rhigh segments of 960 um2 (11,520 um2 in all) hold the ratio to
* 0.03% (1 sigma). 42 squares each, 0.68 MOhm in all at typ: 1.7 uA from
* 1.2 V at typ, small against the regulator's 10 uA bleed. Behind about
* 0.13 MOhm div settles within the sequencer's 80 settle cycles once the switch
* closes (0.3 mV left at slow_cold with the latches in place).
* Each segment sits in an nwell tied to vout or to sw (third terminal), never
* on the bare substrate, so its parasitic capacitance (about 0.1 pF) moves with vout
* or with the switch. This choice of wells cancels the parasitic charge that
* reaches div, at any cap corner, without a trim. Two wells in the layout: one
* on vout (XR2, XR3, XR5 to XR7), one on sw (XR1, XR4, XR8 to XR12); the vout
* well's junction to the substrate is not in the model.
XR1 vout t1 sw rhigh w=4.8u l=200u
XR2 t1 t2 vout rhigh w=4.8u l=200u
XR3 t2 div vout rhigh w=4.8u l=200u

XR4 div b1 sw rhigh w=4.8u l=200u
XR5 b1 b2 vout rhigh w=4.8u l=200u
XR6 b2 b3 vout rhigh w=4.8u l=200u
XR7 b3 b4 vout rhigh w=4.8u l=200u
XR8 b4 b5 sw rhigh w=4.8u l=200u
XR9 b5 b6 sw rhigh w=4.8u l=200u
XR10 b6 b7 sw rhigh w=4.8u l=200u
XR11 b7 b8 sw rhigh w=4.8u l=200u
XR12 b8 sw sw rhigh w=4.8u l=200u

* COMPENSATING CAPACITORS
* Three equal MIM units across the top section, and across the bottom one
* smaller unit that with the two latches' inputs (about 0.4 pF on div) matches
* the resistor time constants, so div steps straight to 0.75 vout when the
* switch closes and stays there at any frequency. Seen from vout the divider
* adds about 1.3 pF with the switch closed, near 1% of the 100 pF load, so the
* self-test's step sees the load of the specification. div carries about 7 pF
* for two latches and each ladder tap about half of that for one, so the
* latches' kickback moves both inputs of a latch alike; the window bench reads
* the trip points after one clock edge, the window_clocked bench with the clock
* running as in the self-test.
XC1 vout div cap_cmim w=33u l=33u $ top unit, about 1.8 pF
XC2 vout div cap_cmim w=33u l=33u $ top unit
XC3 vout div cap_cmim w=33u l=33u $ top unit
XC4 div sw cap_cmim w=29u l=29u $ a top unit less the latches' 0.4 pF of input

* ENABLE SWITCH
XMN1 sw en vss vss sg13_hv_nmos w=20u l=0.5u ng=2 ad=8p as=8p pd=40.8u ps=40.8u $ 230 Ohm at VIN = 1.65 V and 125 C, 0.04% of the bottom section: moves the ratio by under 0.01%
.ends
