.subckt bist_ladder vref vss lo hi
* UNIT RESISTORS
* 80 equal rhigh segments, 16,000 um2 in all, so the tap ratios hold to about
* 0.03% (1 sigma). 14 MOhm at fast_hot keeps the current under 0.1 uA.
XR1 n1 vss vss rhigh w=1u l=200u
XR2 n2 n1 vss rhigh w=1u l=200u
XR3 n3 n2 vss rhigh w=1u l=200u
XR4 n4 n3 vss rhigh w=1u l=200u
XR5 n5 n4 vss rhigh w=1u l=200u
XR6 n6 n5 vss rhigh w=1u l=200u
XR7 n7 n6 vss rhigh w=1u l=200u
XR8 n8 n7 vss rhigh w=1u l=200u
XR9 n9 n8 vss rhigh w=1u l=200u
XR10 n10 n9 vss rhigh w=1u l=200u
XR11 n11 n10 vss rhigh w=1u l=200u
XR12 n12 n11 vss rhigh w=1u l=200u
XR13 n13 n12 vss rhigh w=1u l=200u
XR14 n14 n13 vss rhigh w=1u l=200u
XR15 n15 n14 vss rhigh w=1u l=200u
XR16 n16 n15 vss rhigh w=1u l=200u
XR17 n17 n16 vss rhigh w=1u l=200u
XR18 n18 n17 vss rhigh w=1u l=200u
XR19 n19 n18 vss rhigh w=1u l=200u
XR20 n20 n19 vss rhigh w=1u l=200u
XR21 n21 n20 vss rhigh w=1u l=200u
XR22 n22 n21 vss rhigh w=1u l=200u
XR23 n23 n22 vss rhigh w=1u l=200u
XR24 n24 n23 vss rhigh w=1u l=200u
XR25 n25 n24 vss rhigh w=1u l=200u
XR26 n26 n25 vss rhigh w=1u l=200u
XR27 n27 n26 vss rhigh w=1u l=200u
XR28 n28 n27 vss rhigh w=1u l=200u
XR29 n29 n28 vss rhigh w=1u l=200u
XR30 n30 n29 vss rhigh w=1u l=200u
XR31 n31 n30 vss rhigh w=1u l=200u
XR32 n32 n31 vss rhigh w=1u l=200u
XR33 n33 n32 vss rhigh w=1u l=200u
XR34 n34 n33 vss rhigh w=1u l=200u
XR35 n35 n34 vss rhigh w=1u l=200u
XR36 n36 n35 vss rhigh w=1u l=200u
XR37 n37 n36 vss rhigh w=1u l=200u
XR38 n38 n37 vss rhigh w=1u l=200u
XR39 n39 n38 vss rhigh w=1u l=200u
XR40 n40 n39 vss rhigh w=1u l=200u
XR41 n41 n40 vss rhigh w=1u l=200u
XR42 n42 n41 vss rhigh w=1u l=200u
XR43 n43 n42 vss rhigh w=1u l=200u
XR44 n44 n43 vss rhigh w=1u l=200u
XR45 n45 n44 vss rhigh w=1u l=200u
XR46 n46 n45 vss rhigh w=1u l=200u
XR47 n47 n46 vss rhigh w=1u l=200u
XR48 n48 n47 vss rhigh w=1u l=200u
XR49 n49 n48 vss rhigh w=1u l=200u
XR50 n50 n49 vss rhigh w=1u l=200u
XR51 n51 n50 vss rhigh w=1u l=200u
XR52 n52 n51 vss rhigh w=1u l=200u
XR53 n53 n52 vss rhigh w=1u l=200u
XR54 n54 n53 vss rhigh w=1u l=200u
XR55 n55 n54 vss rhigh w=1u l=200u
XR56 n56 n55 vss rhigh w=1u l=200u
XR57 lo n56 vss rhigh w=1u l=200u

XR58 n58 lo vss rhigh w=1u l=200u
XR59 n59 n58 vss rhigh w=1u l=200u
XR60 n60 n59 vss rhigh w=1u l=200u
XR61 n61 n60 vss rhigh w=1u l=200u
XR62 n62 n61 vss rhigh w=1u l=200u
XR63 hi n62 vss rhigh w=1u l=200u

XR64 n64 hi vss rhigh w=1u l=200u
XR65 n65 n64 vss rhigh w=1u l=200u
XR66 n66 n65 vss rhigh w=1u l=200u
XR67 n67 n66 vss rhigh w=1u l=200u
XR68 n68 n67 vss rhigh w=1u l=200u
XR69 n69 n68 vss rhigh w=1u l=200u
XR70 n70 n69 vss rhigh w=1u l=200u
XR71 n71 n70 vss rhigh w=1u l=200u
XR72 n72 n71 vss rhigh w=1u l=200u
XR73 n73 n72 vss rhigh w=1u l=200u
XR74 n74 n73 vss rhigh w=1u l=200u
XR75 n75 n74 vss rhigh w=1u l=200u
XR76 n76 n75 vss rhigh w=1u l=200u
XR77 n77 n76 vss rhigh w=1u l=200u
XR78 n78 n77 vss rhigh w=1u l=200u
XR79 n79 n78 vss rhigh w=1u l=200u
XR80 vref n79 vss rhigh w=1u l=200u

* TAP CAPACITORS
* Each tap serves one latch and div serves two, so a tap carries about half of
* div's 7 pF: then the kickback of each clock edge, and its average over the
* running clock, which neither div nor a tap can follow within a period, move
* both inputs of a latch alike. The MIM units give about 2 pF a tap; the latch's
* input and the ladder's own capacitance to its wells make up the rest.
XC1 lo vss cap_cmim w=25u l=25u $ about 0.95 pF
XC2 lo vss cap_cmim w=25u l=25u $ as XC1
XC3 hi vss cap_cmim w=25u l=25u $ as XC1
XC4 hi vss cap_cmim w=25u l=25u $ as XC1
.ends
