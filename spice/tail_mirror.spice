* ============================================================================
* tail_mirror.spice   PMOS tail mirror with NMOS pre-mirror
* ============================================================================
.subckt tail_mirror iref en tail ipre VDD VSS

* iref diode and 1:4 pre-mirror, 1 um long for matching at 50 uA
Xmn0  iref iref VSS VSS  sg13_lv_nmos  w=4u   l=1u    ng=2
Xmn1  mid  iref VSS VSS  sg13_lv_nmos  w=16u  l=1u    ng=8

* enable: the series switch opens the pre-mirror, the pull-up turns every
* PMOS of the mirror off; both small, since they carry 200 uA or nothing
Xmns  gate en   mid VSS  sg13_lv_nmos  w=8u   l=0.13u ng=2
Xmpu  gate en   VDD VDD  sg13_lv_pmos  w=1u   l=0.13u

* PMOS diode at 200 uA, tail 12.5 times, ipre a quarter; 10 um fingers at
* 0.3 um keep the gate small enough to settle in about 5 ns at ss_cold
Xmp0  gate gate VDD VDD  sg13_lv_pmos  w=40u  l=0.3u  ng=4
Xmpt  tail gate VDD VDD  sg13_lv_pmos  w=500u l=0.3u  ng=50
Xmpi  ipre gate VDD VDD  sg13_lv_pmos  w=10u  l=0.3u  ng=1

.ends tail_mirror
