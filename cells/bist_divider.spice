.subckt bist_divider vss vout en div
* UNIT RESISTORS
* Twelve equal rhigh segments of 464 um2 (5,570 um2 in all) hold the ratio to
* 0.03% (1 sigma). 120 kOhm at typ draws only 10 uA from vout in test mode.
XR1 vout t1 vss rhigh w=8u l=58u
XR2 t1 t2 vss rhigh w=8u l=58u
XR3 t2 div vss rhigh w=8u l=58u

XR4 div b1 vss rhigh w=8u l=58u
XR5 b1 b2 vss rhigh w=8u l=58u
XR6 b2 b3 vss rhigh w=8u l=58u
XR7 b3 b4 vss rhigh w=8u l=58u
XR8 b4 b5 vss rhigh w=8u l=58u
XR9 b5 b6 vss rhigh w=8u l=58u
XR10 b6 b7 vss rhigh w=8u l=58u
XR11 b7 b8 vss rhigh w=8u l=58u
XR12 b8 sw vss rhigh w=8u l=58u

* COMPENSATING CAPACITORS
* Six equal MIM units across the top section and two across the bottom match the
* resistor time constants, so div steps straight to 0.75 vout when the switch
* closes and stays there at any frequency. The 33 pF on div is twice a tap's
* capacitance because div feeds two latches.
XC1 vout div cap_cmim w=74u l=74u
XC2 vout div cap_cmim w=74u l=74u
XC3 vout div cap_cmim w=74u l=74u
XC4 vout div cap_cmim w=74u l=74u
XC5 vout div cap_cmim w=74u l=74u
XC6 vout div cap_cmim w=74u l=74u
XC7 div sw cap_cmim w=74u l=74u
XC8 div sw cap_cmim w=74u l=74u

* ENABLE SWITCH
XMN1 sw en vss vss sg13_hv_nmos w=80u l=0.5u ng=8 ad=32p as=32p pd=160.8u ps=160.8u $ about 60 Ohm at VIN = 1.65 V, which moves the ratio by under 0.02%
.ends
