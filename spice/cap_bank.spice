* ============================================================================
* cap_bank.spice   3-bit binary switched MIM bank
* ============================================================================
.subckt cap_bank outp outn b0 b1 b2 VDD VSS

* Plates switched off are held at VDD by the PMOS pull-ups, which reverse-biases
* the switch junctions (a tenth of the on capacitance) and keeps the tank swing
* from forward-biasing them. Plates switched on are held at VSS by the NMOS
* pull-downs. Both are long and narrow so that they do not load the tank.
* A unit is two 14 um MIM squares (about 110 fF differential step in the
* tank) and 48 um of minimum-length switch (Q about 35 when on).

* bit 0, 1 unit
Xcp1   outp   bp0  cap_cmim      w=14u l=14u
Xcn1   outn   bn0  cap_cmim      w=14u l=14u
Xsw0   bp0 b0 bn0 VSS  sg13_lv_nmos  w=48u l=0.13u ng=16
Xdp0   bp0 b0 VSS VSS  sg13_lv_nmos  w=0.5u l=2u
Xdn0   bn0 b0 VSS VSS  sg13_lv_nmos  w=0.5u l=2u
Xup0   bp0 b0 VDD VDD  sg13_lv_pmos  w=0.5u l=2u
Xun0   bn0 b0 VDD VDD  sg13_lv_pmos  w=0.5u l=2u

* bit 1, 2 units
Xcp2   outp   bp1  cap_cmim      w=14u l=14u
Xcn2   outn   bn1  cap_cmim      w=14u l=14u
Xcp3   outp   bp1  cap_cmim      w=14u l=14u
Xcn3   outn   bn1  cap_cmim      w=14u l=14u
Xsw1   bp1 b1 bn1 VSS  sg13_lv_nmos  w=96u l=0.13u ng=32
Xdp1   bp1 b1 VSS VSS  sg13_lv_nmos  w=0.5u l=2u
Xdn1   bn1 b1 VSS VSS  sg13_lv_nmos  w=0.5u l=2u
Xup1   bp1 b1 VDD VDD  sg13_lv_pmos  w=0.5u l=2u
Xun1   bn1 b1 VDD VDD  sg13_lv_pmos  w=0.5u l=2u

* bit 2, 4 units
Xcp4   outp   bp2  cap_cmim      w=14u l=14u
Xcn4   outn   bn2  cap_cmim      w=14u l=14u
Xcp5   outp   bp2  cap_cmim      w=14u l=14u
Xcn5   outn   bn2  cap_cmim      w=14u l=14u
Xcp6   outp   bp2  cap_cmim      w=14u l=14u
Xcn6   outn   bn2  cap_cmim      w=14u l=14u
Xcp7   outp   bp2  cap_cmim      w=14u l=14u
Xcn7   outn   bn2  cap_cmim      w=14u l=14u
Xsw2   bp2 b2 bn2 VSS  sg13_lv_nmos  w=192u l=0.13u ng=64
Xdp2   bp2 b2 VSS VSS  sg13_lv_nmos  w=0.5u l=2u
Xdn2   bn2 b2 VSS VSS  sg13_lv_nmos  w=0.5u l=2u
Xup2   bp2 b2 VDD VDD  sg13_lv_pmos  w=0.5u l=2u
Xun2   bn2 b2 VDD VDD  sg13_lv_pmos  w=0.5u l=2u

.ends cap_bank
