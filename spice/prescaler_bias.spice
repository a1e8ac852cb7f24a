* ============================================================================
* prescaler_bias.spice   latch tail reference and input common mode
* ============================================================================
.subckt prescaler_bias ipre en vbn vcm VDD VSS

* enable inverter
XMip   enb en   VDD VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1    $ drives the gates of XMoff, XMtop and XMpark
XMin   enb en   VSS VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1    $ as XMip

* tail reference
XMref  ipre ipre VSS VSS  sg13_lv_nmos w=4u l=0.5u ng=2      $ 25 uA per 2 um finger, the latch tail finger
XRflt  ipre vbn  VSS      rppd w=0.5u l=9.5u                 $ 5 kOhm into 0.4 pF of tail gates, a pole near 80 MHz
XMoff  vbn  enb  VSS VSS  sg13_lv_nmos w=1u l=0.13u ng=1     $ holds the tails off while disabled

* input common mode
XMtop  vtop enb  VDD VDD  sg13_lv_pmos w=4u l=0.13u ng=2     $ opens the divider while disabled, 0.5 kOhm on
XRtop  vtop vcm  VSS      rppd w=0.5u l=17.6u                $ 9.1 kOhm, with XMtop and XRbot about 40 uA at tt
XRbot  vcm  vrep VSS      rppd w=0.5u l=12.3u                $ 6.4 kOhm, vcm 0.4 of the way from vrep to VDD
XMrep  vrep vrep vsw VSS  sg13_lv_nmos w=2u l=0.13u ng=1     $ near the clock-pair current density at 40 uA
XMcms  vsw  en   VSS VSS  sg13_lv_nmos w=4u l=0.13u ng=1     $ under 10 mV at 40 uA
XMpark vcm  enb  VSS VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1   $ parks vcm at VSS, so the clock gates rise from below on enable

.ends prescaler_bias
