.subckt varactor_pair outp outn vtune VSS
Xv1  outp vtune outn VSS  sg13_hv_svaricap  w=9.74u l=0.8u Nx=10
Xv2  outp vtune outn VSS  sg13_hv_svaricap  w=9.74u l=0.8u Nx=10
.ends varactor_pair
