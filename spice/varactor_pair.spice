* ============================================================================
* varactor_pair.spice   accumulation-mode MOS varactor pair
* ============================================================================
.subckt varactor_pair outp outn vtune VSS

* largest legal cell (w 9.74 um, l 0.8 um, 10 fingers); four give a span of
* at least 1.8 LSB steps of the 18 um bank, so adjacent bands overlap at
* every corner
Xv1  outp vtune outn VSS  sg13_hv_svaricap  w=9.74u l=0.8u Nx=10
Xv2  outp vtune outn VSS  sg13_hv_svaricap  w=9.74u l=0.8u Nx=10
Xv3  outp vtune outn VSS  sg13_hv_svaricap  w=9.74u l=0.8u Nx=10
Xv4  outp vtune outn VSS  sg13_hv_svaricap  w=9.74u l=0.8u Nx=10

.ends varactor_pair
