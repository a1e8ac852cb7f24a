* ============================================================================
* cap_bank.spice   3-bit binary switched MIM bank
* ============================================================================
.subckt cap_bank outp outn b0 b1 b2 VDD VSS

* The plates of a switched-off unit are tied to their own tank node through
* an NMOS gated by the inverted bit and an rppd, so their DC level is the
* tank's common mode at every time. An enable edge or a common-mode step then
* moves tank and plates together, and nothing builds up across the MIM. The
* tie carries only the small difference between tank and plate, so it loads
* the tank little, and it draws no DC current. Plates switched on sit at VSS
* through the pull-downs. A unit is two MIM plates of 18 um by 14 um and
* 62 um of minimum-length switch.
*
* The tie NMOS is on the tank side and of least width, because its channel
* sits on the tank node with its gate at AC ground and adds to the band 0
* capacitance. Its channel is most of the tie's resistance (about 8 kOhm a
* unit at tt). When a bit falls, the plates start from VSS and swing about
* 0.5 V below it for the first cycles. The rppd then takes that difference,
* which keeps the NMOS's gate-to-channel voltage under 1.6 V.
*
* The pull-downs share the switch's gate. The plates of an off unit sit at
* the tank's common mode, so the switch conducts as early as the pull-downs
* and collapses the swing before the plate level falls.

* bit 0, 1 unit
Xcp1   outp   bp0  cap_cmim      w=18u l=14u
Xcn1   outn   bn0  cap_cmim      w=18u l=14u
Xsw0   bp0 b0 bn0 VSS   sg13_lv_nmos  w=61.76u l=0.13u ng=16
Xdp0   bp0 b0 VSS VSS   sg13_lv_nmos  w=1u l=0.13u ng=1     $ 0.4 pF plate to VSS in about 1 ns
Xdn0   bn0 b0 VSS VSS   sg13_lv_nmos  w=1u l=0.13u ng=1
Xtp0   outp i0 rp0 VSS  sg13_lv_nmos  w=0.5u l=0.13u ng=1   $ least width, 5.6 kOhm at tt
Xtn0   outn i0 rn0 VSS  sg13_lv_nmos  w=0.5u l=0.13u ng=1
Xrp0   rp0 bp0 VSS      rppd          w=0.5u l=5u           $ 2.7 kOhm, width scaled with the units
Xrn0   rn0 bn0 VSS      rppd          w=0.5u l=5u
Xip0   i0 b0 VDD VDD    sg13_lv_pmos  w=1u l=0.13u ng=1     $ drives the tie gates alone
Xin0   i0 b0 VSS VSS    sg13_lv_nmos  w=0.5u l=0.13u ng=1

* bit 1, 2 units
Xcp2   outp   bp1  cap_cmim      w=18u l=14u
Xcn2   outn   bn1  cap_cmim      w=18u l=14u
Xcp3   outp   bp1  cap_cmim      w=18u l=14u
Xcn3   outn   bn1  cap_cmim      w=18u l=14u
Xsw1   bp1 b1 bn1 VSS   sg13_lv_nmos  w=123.52u l=0.13u ng=32
Xdp1   bp1 b1 VSS VSS   sg13_lv_nmos  w=2u l=0.13u ng=2
Xdn1   bn1 b1 VSS VSS   sg13_lv_nmos  w=2u l=0.13u ng=2
Xtp1   outp i1 rp1 VSS  sg13_lv_nmos  w=1u l=0.13u ng=2
Xtn1   outn i1 rn1 VSS  sg13_lv_nmos  w=1u l=0.13u ng=2
Xrp1   rp1 bp1 VSS      rppd          w=1u l=5u
Xrn1   rn1 bn1 VSS      rppd          w=1u l=5u
Xip1   i1 b1 VDD VDD    sg13_lv_pmos  w=1u l=0.13u ng=1
Xin1   i1 b1 VSS VSS    sg13_lv_nmos  w=0.5u l=0.13u ng=1

* bit 2, 4 units
Xcp4   outp   bp2  cap_cmim      w=18u l=14u
Xcn4   outn   bn2  cap_cmim      w=18u l=14u
Xcp5   outp   bp2  cap_cmim      w=18u l=14u
Xcn5   outn   bn2  cap_cmim      w=18u l=14u
Xcp6   outp   bp2  cap_cmim      w=18u l=14u
Xcn6   outn   bn2  cap_cmim      w=18u l=14u
Xcp7   outp   bp2  cap_cmim      w=18u l=14u
Xcn7   outn   bn2  cap_cmim      w=18u l=14u
Xsw2   bp2 b2 bn2 VSS   sg13_lv_nmos  w=247.04u l=0.13u ng=64
Xdp2   bp2 b2 VSS VSS   sg13_lv_nmos  w=4u l=0.13u ng=4
Xdn2   bn2 b2 VSS VSS   sg13_lv_nmos  w=4u l=0.13u ng=4
Xtp2   outp i2 rp2 VSS  sg13_lv_nmos  w=2u l=0.13u ng=4
Xtn2   outn i2 rn2 VSS  sg13_lv_nmos  w=2u l=0.13u ng=4
Xrp2   rp2 bp2 VSS      rppd          w=2u l=5u
Xrn2   rn2 bn2 VSS      rppd          w=2u l=5u
Xip2   i2 b2 VDD VDD    sg13_lv_pmos  w=1u l=0.13u ng=1
Xin2   i2 b2 VSS VSS    sg13_lv_nmos  w=0.5u l=0.13u ng=1

.ends cap_bank
