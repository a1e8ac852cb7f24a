* ============================================================================
* cml_to_cmos.spice   CML to rail-to-rail clock converter
* ============================================================================
.subckt cml_to_cmos inp inn en out VDD VSS

* enable inverter
XMip   enb  en   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1    $ drives one small gate
XMin   enb  en   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1    $ as XMip

* tail bias
XRb    VDD  rb   VSS       rppd w=0.5u l=90u                   $ 46 kOhm, about 14 uA
XMbs   rb   en   vb   VSS  sg13_lv_nmos w=1u l=0.13u ng=1      $ no current while disabled
XMbd   vb   vb   VSS  VSS  sg13_lv_nmos w=2u l=0.5u ng=1       $ reference finger of the tail
XMbo   vb   enb  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1    $ holds the tail off while disabled

* differential amplifier
XMap   ma   inp  at   VSS  sg13_lv_nmos w=4u l=0.13u ng=2      $ switches fully on 0.3 V of CML swing
XMan   amp  inn  at   VSS  sg13_lv_nmos w=4u l=0.13u ng=2      $ as XMap
XMlm   ma   ma   VDD  VDD  sg13_lv_pmos w=4u l=0.13u ng=2      $ as the input pair, its pole far above 725 MHz
XMlo   amp  ma   VDD  VDD  sg13_lv_pmos w=4u l=0.13u ng=2      $ as XMlm
XMat   at   vb   VSS  VSS  sg13_lv_nmos w=20u l=0.5u ng=10     $ ten reference fingers, about 125 uA at tt
XMah   amp  en   VDD  VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1    $ parks the amplifier output high while disabled

* output inverters
XMp1   o1   amp  VDD  VDD  sg13_lv_pmos w=2u l=0.13u ng=1      $ light load on the amplifier output
XMn1   o1   amp  VSS  VSS  sg13_lv_nmos w=1u l=0.13u ng=1      $ as XMp1
XMp2   o2   o1   VDD  VDD  sg13_lv_pmos w=6u l=0.13u ng=2      $ fanout of three
XMn2   o2   o1   VSS  VSS  sg13_lv_nmos w=3u l=0.13u ng=1      $ as XMp2
XMp3   out  o2   VDD  VDD  sg13_lv_pmos w=16u l=0.13u ng=4     $ 100 fF within 0.06 ns at ss_hot, far inside 0.35 ns
XMn3   out  o2   VSS  VSS  sg13_lv_nmos w=8u l=0.13u ng=2      $ as XMp3

.ends cml_to_cmos
