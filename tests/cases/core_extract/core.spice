* small core: one pair device and a two-cell varactor pair
.subckt vco_core outp outn vtune VDD VSS
Xpair  outp outn VSS  cross_pair
Xvar   outp outn vtune VSS  varactor_pair
.ends vco_core
