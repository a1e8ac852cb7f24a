.subckt vco_core outp outn vtune VSS VDD
X0 outp outn VSS VSS sg13_lv_nmos w=10u l=0.3u
C0 outp VSS 30.5f
C9 vtune VSS 2f
.ends
