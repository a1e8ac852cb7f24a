* ============================================================================
* cap_bank.spice   3-bit binary switched MIM bank
* ============================================================================
.subckt cap_bank outp outn b0 b1 b2 VDD VSS

* Plates switched off sit at VDD, which reverse-biases the switch junctions (a
* tenth of the on capacitance) and keeps the tank swing from forward-biasing
* them. Plates switched on sit at VSS. A unit is two 14 um MIM squares (about
* 110 fF differential step in the tank) and 48 um of minimum-length switch.
*
* A switch whose plates still sit at VDD has no gate drive, so the pull-downs
* are strong. They cost no Q, because they are on only beside a conducting
* switch. The hold pull-ups must stay weak, because in the off state they hang
* the plates on VDD. When a bit falls, a second PMOS pair charges the plates
* for about 5 ns, until the RC-delayed inverse of the bit turns it off.

* bit 0, 1 unit
Xcp1   outp   bp0  cap_cmim      w=14u l=14u
Xcn1   outn   bn0  cap_cmim      w=14u l=14u
Xsw0   bp0 b0 bn0 VSS  sg13_lv_nmos  w=48u l=0.13u ng=16
Xdp0   bp0 b0 VSS VSS  sg13_lv_nmos  w=1u l=0.13u ng=1      $ 0.3 pF plate from VDD in about 1 ns
Xdn0   bn0 b0 VSS VSS  sg13_lv_nmos  w=1u l=0.13u ng=1
Xup0   bp0 b0 VDD VDD  sg13_lv_pmos  w=0.5u l=2u            $ about 60 kOhm, Q of the off unit above 50
Xun0   bn0 b0 VDD VDD  sg13_lv_pmos  w=0.5u l=2u
Xfp0   fp0 b0 VDD VDD  sg13_lv_pmos  w=4u l=0.13u ng=2      $ plate to VDD within the timer at ss_cold with fast passives
Xgp0   bp0 d0 fp0 VDD  sg13_lv_pmos  w=4u l=0.13u ng=2
Xfn0   fn0 b0 VDD VDD  sg13_lv_pmos  w=4u l=0.13u ng=2
Xgn0   bn0 d0 fn0 VDD  sg13_lv_pmos  w=4u l=0.13u ng=2
Xip0   i0  b0 VDD VDD  sg13_lv_pmos  w=1u l=0.13u ng=1
Xin0   i0  b0 VSS VSS  sg13_lv_nmos  w=0.5u l=0.13u ng=1
Xrd0   i0  d0 VSS      rppd          w=0.5u l=60u           $ 31 kOhm into 0.16 pF, about 5 ns
Xcd0   d0  VSS         cap_cmim      w=10u l=10u

* bit 1, 2 units
Xcp2   outp   bp1  cap_cmim      w=14u l=14u
Xcn2   outn   bn1  cap_cmim      w=14u l=14u
Xcp3   outp   bp1  cap_cmim      w=14u l=14u
Xcn3   outn   bn1  cap_cmim      w=14u l=14u
Xsw1   bp1 b1 bn1 VSS  sg13_lv_nmos  w=96u l=0.13u ng=32
Xdp1   bp1 b1 VSS VSS  sg13_lv_nmos  w=2u l=0.13u ng=2
Xdn1   bn1 b1 VSS VSS  sg13_lv_nmos  w=2u l=0.13u ng=2
Xup1   bp1 b1 VDD VDD  sg13_lv_pmos  w=0.5u l=2u
Xun1   bn1 b1 VDD VDD  sg13_lv_pmos  w=0.5u l=2u
Xfp1   fp1 b1 VDD VDD  sg13_lv_pmos  w=8u l=0.13u ng=4
Xgp1   bp1 d1 fp1 VDD  sg13_lv_pmos  w=8u l=0.13u ng=4
Xfn1   fn1 b1 VDD VDD  sg13_lv_pmos  w=8u l=0.13u ng=4
Xgn1   bn1 d1 fn1 VDD  sg13_lv_pmos  w=8u l=0.13u ng=4
Xip1   i1  b1 VDD VDD  sg13_lv_pmos  w=1u l=0.13u ng=1
Xin1   i1  b1 VSS VSS  sg13_lv_nmos  w=0.5u l=0.13u ng=1
Xrd1   i1  d1 VSS      rppd          w=0.5u l=60u
Xcd1   d1  VSS         cap_cmim      w=10u l=10u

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
Xdp2   bp2 b2 VSS VSS  sg13_lv_nmos  w=4u l=0.13u ng=4
Xdn2   bn2 b2 VSS VSS  sg13_lv_nmos  w=4u l=0.13u ng=4
Xup2   bp2 b2 VDD VDD  sg13_lv_pmos  w=0.5u l=2u
Xun2   bn2 b2 VDD VDD  sg13_lv_pmos  w=0.5u l=2u
Xfp2   fp2 b2 VDD VDD  sg13_lv_pmos  w=16u l=0.13u ng=8
Xgp2   bp2 d2 fp2 VDD  sg13_lv_pmos  w=16u l=0.13u ng=8
Xfn2   fn2 b2 VDD VDD  sg13_lv_pmos  w=16u l=0.13u ng=8
Xgn2   bn2 d2 fn2 VDD  sg13_lv_pmos  w=16u l=0.13u ng=8
Xip2   i2  b2 VDD VDD  sg13_lv_pmos  w=1u l=0.13u ng=1
Xin2   i2  b2 VSS VSS  sg13_lv_nmos  w=0.5u l=0.13u ng=1
Xrd2   i2  d2 VSS      rppd          w=0.5u l=60u
Xcd2   d2  VSS         cap_cmim      w=10u l=10u

.ends cap_bank
