* ============================================================================
* prescaler.spice   two-stage CML divide-by-four
* ============================================================================
.subckt prescaler inp inn vcm vbn outp outn VDD VSS

* input coupling
XCip   inp  c1p             cap_cmim w=13u l=13u     $ 256 fF, 0.85 of the tank swing reaches the gates
XCin   inn  c1n             cap_cmim w=13u l=13u     $ as XCip
XRbp   vcm  c1p  VSS        rppd w=0.5u l=19u        $ 10 kOhm, 55 MHz corner with the coupling
XRbn   vcm  c1n  VSS        rppd w=0.5u l=19u        $ as XRbp

* stage 1
Xm1    s1p  s1n  c1p  c1n  m1p  m1n  vbn VDD VSS  cml_latch
Xs1    m1p  m1n  c1n  c1p  s1n  s1p  vbn VDD VSS  cml_latch

* stage coupling
XCsp   m1p  c2p             cap_cmim w=10u l=10u     $ 150 fF against about 25 fF of clock gates
XCsn   m1n  c2n             cap_cmim w=10u l=10u     $ as XCsp
XRsp   vcm  c2p  VSS        rppd w=0.5u l=19u        $ as XRbp
XRsn   vcm  c2n  VSS        rppd w=0.5u l=19u        $ as XRbp

* stage 2
Xm2    outp outn c2p  c2n  m2p  m2n  vbn VDD VSS  cml_latch
Xs2    m2p  m2n  c2n  c2p  outn outp vbn VDD VSS  cml_latch

* wire loads
Cw_inp   inp  VSS  4f
Cw_inn   inn  VSS  4f
Cw_c1p   c1p  VSS  8f
Cw_c1n   c1n  VSS  8f
Cw_s1p   s1p  VSS  4f
Cw_s1n   s1n  VSS  4f
Cw_m1p   m1p  VSS  6f
Cw_m1n   m1n  VSS  6f
Cw_c2p   c2p  VSS  6f
Cw_c2n   c2n  VSS  6f
Cw_m2p   m2p  VSS  4f
Cw_m2n   m2n  VSS  4f
Cw_outp  outp VSS  10f
Cw_outn  outn VSS  10f
Cw_vbn   vbn  VSS  20f
Cw_vcm   vcm  VSS  10f

.ends prescaler
