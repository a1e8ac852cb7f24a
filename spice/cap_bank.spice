* ============================================================================
* cap_bank.spice   3-bit binary switched MIM bank
* ============================================================================
.subckt cap_bank outp outn b0 b1 b2 VDD VSS

* Plates switched off sit on the bias line vb at 0.70 VDD, and plates switched
* on sit at VSS. The off plates follow the tank through about 0.92 of its
* swing, so held at VDD they peaked at 1.69 V (band 0, ff_cold), over the
* kit's 1.6 V limits. On vb they stay within about 0.3 V to 1.5 V, so the
* switch stays off and its junctions reverse-biased. A unit is two MIM plates
* of 18 um by 14 um and 62 um of minimum-length switch, which keeps the
* on-state Q of the 14 um squares it replaced.
*
* The pull-downs are strong, because they conduct only beside a conducting
* switch. The hold pull-ups run from vb and must stay weak, because in the
* off state they load the plates. When a bit falls, an NMOS follower from VDD
* charges each plate for a few nanoseconds and stops by itself near vb. Its
* gate w is high only while the bit is low and the RC-delayed inverse of the
* bit has not yet risen.

* bias line: 41 uA at 1.2 V, 6.1 kOhm source resistance
Xrt    VDD vb VSS       rppd          w=0.5u l=17u
Xrb    vb  VSS VSS      rppd          w=0.5u l=40u
Xcb    VSS vb VSS VSS   sg13_lv_nmos  w=5u l=5u ng=1        $ about 0.3 pF against the ripple that the hold pull-ups rectify

* bit 0, 1 unit
Xcp1   outp   bp0  cap_cmim      w=18u l=14u
Xcn1   outn   bn0  cap_cmim      w=18u l=14u
Xsw0   bp0 b0 bn0 VSS  sg13_lv_nmos  w=61.76u l=0.13u ng=16
Xdp0   bp0 b0 VSS VSS  sg13_lv_nmos  w=1u l=0.13u ng=1      $ 0.4 pF plate from vb in about 1 ns
Xdn0   bn0 b0 VSS VSS  sg13_lv_nmos  w=1u l=0.13u ng=1
Xup0   bp0 b0 vb VDD   sg13_lv_pmos  w=0.5u l=1.5u          $ off-unit Q above 55 at ff_cold
Xun0   bn0 b0 vb VDD   sg13_lv_pmos  w=0.5u l=1.5u
Xqp0   VDD w0 bp0 VSS  sg13_lv_nmos  w=4u l=0.13u ng=2      $ plate within 0.1 V of its final level inside the window
Xqn0   VDD w0 bn0 VSS  sg13_lv_nmos  w=4u l=0.13u ng=2
Xip0   i0  b0 VDD VDD  sg13_lv_pmos  w=1u l=0.13u ng=1
Xin0   i0  b0 VSS VSS  sg13_lv_nmos  w=0.5u l=0.13u ng=1
Xrd0   i0  d0 VSS      rppd          w=0.5u l=60u           $ 31 kOhm into 0.16 pF, about 5 ns
Xcd0   d0  VSS         cap_cmim      w=10u l=10u
Xwp0   w0  d0 i0 VDD   sg13_lv_pmos  w=1u l=0.13u ng=1
Xwb0   w0  b0 VSS VSS  sg13_lv_nmos  w=0.5u l=0.13u ng=1
Xwd0   w0  d0 VSS VSS  sg13_lv_nmos  w=0.5u l=0.13u ng=1

* bit 1, 2 units
Xcp2   outp   bp1  cap_cmim      w=18u l=14u
Xcn2   outn   bn1  cap_cmim      w=18u l=14u
Xcp3   outp   bp1  cap_cmim      w=18u l=14u
Xcn3   outn   bn1  cap_cmim      w=18u l=14u
Xsw1   bp1 b1 bn1 VSS  sg13_lv_nmos  w=123.52u l=0.13u ng=32
Xdp1   bp1 b1 VSS VSS  sg13_lv_nmos  w=2u l=0.13u ng=2
Xdn1   bn1 b1 VSS VSS  sg13_lv_nmos  w=2u l=0.13u ng=2
Xup1   bp1 b1 vb VDD   sg13_lv_pmos  w=0.5u l=1.5u
Xun1   bn1 b1 vb VDD   sg13_lv_pmos  w=0.5u l=1.5u
Xqp1   VDD w1 bp1 VSS  sg13_lv_nmos  w=8u l=0.13u ng=4
Xqn1   VDD w1 bn1 VSS  sg13_lv_nmos  w=8u l=0.13u ng=4
Xip1   i1  b1 VDD VDD  sg13_lv_pmos  w=1u l=0.13u ng=1
Xin1   i1  b1 VSS VSS  sg13_lv_nmos  w=0.5u l=0.13u ng=1
Xrd1   i1  d1 VSS      rppd          w=0.5u l=60u
Xcd1   d1  VSS         cap_cmim      w=10u l=10u
Xwp1   w1  d1 i1 VDD   sg13_lv_pmos  w=1u l=0.13u ng=1
Xwb1   w1  b1 VSS VSS  sg13_lv_nmos  w=0.5u l=0.13u ng=1
Xwd1   w1  d1 VSS VSS  sg13_lv_nmos  w=0.5u l=0.13u ng=1

* bit 2, 4 units
Xcp4   outp   bp2  cap_cmim      w=18u l=14u
Xcn4   outn   bn2  cap_cmim      w=18u l=14u
Xcp5   outp   bp2  cap_cmim      w=18u l=14u
Xcn5   outn   bn2  cap_cmim      w=18u l=14u
Xcp6   outp   bp2  cap_cmim      w=18u l=14u
Xcn6   outn   bn2  cap_cmim      w=18u l=14u
Xcp7   outp   bp2  cap_cmim      w=18u l=14u
Xcn7   outn   bn2  cap_cmim      w=18u l=14u
Xsw2   bp2 b2 bn2 VSS  sg13_lv_nmos  w=247.04u l=0.13u ng=64
Xdp2   bp2 b2 VSS VSS  sg13_lv_nmos  w=4u l=0.13u ng=4
Xdn2   bn2 b2 VSS VSS  sg13_lv_nmos  w=4u l=0.13u ng=4
Xup2   bp2 b2 vb VDD   sg13_lv_pmos  w=0.5u l=1.5u
Xun2   bn2 b2 vb VDD   sg13_lv_pmos  w=0.5u l=1.5u
Xqp2   VDD w2 bp2 VSS  sg13_lv_nmos  w=16u l=0.13u ng=8
Xqn2   VDD w2 bn2 VSS  sg13_lv_nmos  w=16u l=0.13u ng=8
Xip2   i2  b2 VDD VDD  sg13_lv_pmos  w=1u l=0.13u ng=1
Xin2   i2  b2 VSS VSS  sg13_lv_nmos  w=0.5u l=0.13u ng=1
Xrd2   i2  d2 VSS      rppd          w=0.5u l=60u
Xcd2   d2  VSS         cap_cmim      w=10u l=10u
Xwp2   w2  d2 i2 VDD   sg13_lv_pmos  w=1u l=0.13u ng=1
Xwb2   w2  b2 VSS VSS  sg13_lv_nmos  w=0.5u l=0.13u ng=1
Xwd2   w2  d2 VSS VSS  sg13_lv_nmos  w=0.5u l=0.13u ng=1

.ends cap_bank
