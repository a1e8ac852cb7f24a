* ============================================================================
* armtank.spice   Armtank VCO macro, analog top level
* ============================================================================

.subckt armtank outp outn div4 vtune b0 b1 b2 en iref VDD VSS

* core and coil
Xcore   outp outn vtune b0 b1 b2 en iref ipre VDD VSS   vco_core
Xcoil   outp outn VSS                                   coil

* prescaler chain
Xbias   ipre en vbn vcm VDD VSS                         prescaler_bias
Xpre    outp outn vcm vbn prep pren VDD VSS             prescaler
Xout    prep pren en div4 VDD VSS                       cml_to_cmos

* wire load estimates, prescaler to output stage and bias lines
Cw_prep prep VSS 5f
Cw_pren pren VSS 5f
Cw_vbn  vbn  VSS 10f
Cw_vcm  vcm  VSS 10f

.ends armtank
