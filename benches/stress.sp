stress: device voltages over every MOS device of the macro
* ============================================================================
* stress.sp   device voltages through enable and band changes
* ============================================================================

.include spice/vco_core.spice
.include spice/prescaler.spice
.include spice/armtank.spice
.include benches/div4_load.spice

* events: en rises, band 0 to 7, band 7 to 0
.param t_enable = 1n
.param t_up     = 26n
.param t_down   = 46.5n
.param t_stop   = 67n

* A 3 ps step reads worst_v within 0.7 mV of a 2 ps step at tt and ff_cold,
* while 5 ps reads it up to 2.7 mV low.
.param tstep    = 3p

* supply and reference
Vdd     vdd     0       {vdd}
Iref    vdd     iref    50u
Rref    vdd     iref    1meg

* The run starts from the operating point with en low, the state after any
* long en-low time: the tank and the off plates tied to it near VSS, and the
* prescaler's clock gates at VSS. The swing is within 0.5% of its final
* value by 14 ns at every corner, so band 0 is steady before the bits rise.
Ven     en_src  0       pwl(0 0 {t_enable} 0 {t_enable + 75p} {vdd})
Ren     en_src  en      100
Vtune   tune_src 0      {vdd}
Rtune   tune_src vtune  1k

* band 0, then 7, then 0 again, every bit with a 100 ps edge
Vb0     b0_src  0       pwl(0 0 {t_up} 0 {t_up + 100p} {vdd} {t_down} {vdd} {t_down + 100p} 0)
Vb1     b1_src  0       pwl(0 0 {t_up} 0 {t_up + 100p} {vdd} {t_down} {vdd} {t_down + 100p} 0)
Vb2     b2_src  0       pwl(0 0 {t_up} 0 {t_up + 100p} {vdd} {t_down} {vdd} {t_down + 100p} 0)
Rb0     b0_src  b0      100
Rb1     b1_src  b1      100
Rb2     b2_src  b2      100

* macro with its loads: LO buffers and the counter's clock input
Xdut    outp outn div4 vtune b0 b1 b2 en iref vdd 0 armtank
Clop    outp    0       20f
Clon    outn    0       20f
Xload   div4 vdd 0 div4_load

* 1 mV differential kick at the enable edge: 3.7 fC into the disabled tank
Ikick   outn    outp    pwl(0 0 {t_enable} 0 {t_enable + 10p} 37u {t_enable + 100p} 37u {t_enable + 110p} 0)

.option method=gear reltol=1e-4
.csparam step = {tstep}
.csparam stop = {t_stop}

.control
set num_threads=1
set filetype=binary

* The device list is read from the expanded netlist, after signoff has put in
* the cells that this run simulates. The extracted core's net names are only
* known from that listing, so the post script writes the save list from it.
* ngspice cuts long model lines in the listing, which the post script does not
* read.
listing e > stress_listing.txt

* ngspice lowercases a control line, the command in backquotes too, so the
* project's path, which may hold capitals, goes in through a setcs variable.
setcs post_dir = "$ROOT/benches"
save `python3 $post_dir/stress_post.py --save stress_listing.txt`

tran $&step $&stop
write stress.raw
.endc
