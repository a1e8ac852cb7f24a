* ============================================================================
* cml_latch.spice   CML D latch with poly loads
* ============================================================================
.subckt cml_latch dp dn cp cn qp qn vbn VDD VSS

* loads
XRp    VDD  qp   VSS       rppd w=1u l=10u                    $ 2.65 kOhm, sets the free-running rate near 1.2 GHz
XRn    VDD  qn   VSS       rppd w=1u l=10u                    $ as XRp

* sampling pair
XMdp   qn   dp   sd   VSS  sg13_lv_nmos w=6u l=0.13u ng=2     $ fully steers on half the latch swing
XMdn   qp   dn   sd   VSS  sg13_lv_nmos w=6u l=0.13u ng=2     $ as XMdp

* holding pair
XMxp   qn   qp   sx   VSS  sg13_lv_nmos w=10u l=0.13u ng=4    $ gm x R above 1 at a balanced clock
XMxn   qp   qn   sx   VSS  sg13_lv_nmos w=10u l=0.13u ng=4    $ as XMxp

* clock pair
XMcp   sd   cp   tail VSS  sg13_lv_nmos w=8u l=0.13u ng=2     $ about 20 fF of gate, within the input budget
XMcn   sx   cn   tail VSS  sg13_lv_nmos w=8u l=0.13u ng=2     $ as XMcp

* tail
XMt    tail vbn  VSS  VSS  sg13_lv_nmos w=20u l=0.5u ng=10    $ ten reference fingers, 250 uA

.ends cml_latch
