.subckt vco_core outp outn vtune VSS
X0 outp outn VSS
Q7 what is this
.ends
