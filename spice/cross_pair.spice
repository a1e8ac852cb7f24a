* ============================================================================
* cross_pair.spice   complementary cross-coupled pair
* ============================================================================
.subckt cross_pair outp outn tail VSS

* NMOS pair: 0.30 um, where its threshold has fallen. 25 um fingers with both
* gate ends contacted keep the gate RC near 4 ps, about 1% of the period at
* 2.6 GHz; narrower fingers raise the threshold in the kit model.
Xmn1  outp outn VSS  VSS   sg13_lv_nmos  w=200u l=0.30u ng=8
Xmn2  outn outp VSS  VSS   sg13_lv_nmos  w=200u l=0.30u ng=8

* PMOS pair, n-well on the tail: 0.13 um, because at 1.25 mA the PMOS
* gate-source voltage rises with length; 10 um fingers, wider ones raise |Vt|
Xmp1  outp outn tail tail  sg13_lv_pmos  w=280u l=0.13u ng=28
Xmp2  outn outp tail tail  sg13_lv_pmos  w=280u l=0.13u ng=28

.ends cross_pair
