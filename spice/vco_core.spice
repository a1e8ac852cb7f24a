* ============================================================================
* vco_core.spice   VCO core: pair, tail, bank and varactor
* ============================================================================
.subckt vco_core outp outn vtune b0 b1 b2 en iref ipre VDD VSS

* Pair lengths are 0.30 um (NMOS) and 0.13 um (PMOS). The pair gate-source
* voltages at 1.25 mA add to 1.052 V at ss_cold and 0.929 V at ss_hot, with
* 25 um NMOS fingers (benches/sizing/pair_vgs.sp).
Xpair  outp outn tail VSS             cross_pair
Xtail  iref en tail ipre VDD VSS      tail_mirror
Xbank  outp outn b0 b1 b2 VDD VSS     cap_bank
Xvar   outp outn vtune VSS            varactor_pair

.ends vco_core
