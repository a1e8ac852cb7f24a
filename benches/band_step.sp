* ============================================================================
* band_step.sp   band change while oscillating
* ============================================================================

.include spice/vco_core.spice
.include spice/prescaler.spice
.include spice/armtank.spice
.include benches/div4_load.spice

* 1 steps band 0 to 7, 0 steps band 7 to 0; the run is stored from just
* before the step and holds 50 ns after it
.param rising  = 1
.param from    = {(1 - rising)*vdd}
.param to      = {rising*vdd}
.param t_step  = 10n
.param t_store = {t_step - 1n}
.param t_stop  = {t_step + 50.5n}
.param tstep   = 4p

* supply and reference
Vdd     vdd     0       {vdd}
Iref    vdd     iref    50u
Rref    vdd     iref    1meg

* controls: vtune mid-rail, every band bit steps with a 100 ps edge
Ven     en_src  0       {vdd}
Ren     en_src  en      100
Vtune   tune_src 0      {vdd/2}
Rtune   tune_src vtune  1k
Vb0     b0_src  0       pwl(0 {from} {t_step} {from} {t_step + 100p} {to})
Vb1     b1_src  0       pwl(0 {from} {t_step} {from} {t_step + 100p} {to})
Vb2     b2_src  0       pwl(0 {from} {t_step} {from} {t_step + 100p} {to})
Rb0     b0_src  b0      100
Rb1     b1_src  b1      100
Rb2     b2_src  b2      100

* macro with its loads: LO buffers and the counter's clock input
Xdut    outp outn div4 vtune b0 b1 b2 en iref vdd 0 armtank
Clop    outp    0       20f
Clon    outn    0       20f
Xload   div4 vdd 0 div4_load

* The core starts enabled from its balanced operating point, so a 10 mV
* differential kick at 0.1 ns starts each run.
Ikick   outn    outp    pulse(0 100u 0.1n 10p 10p 0.2n 1)

.option method=gear reltol=1e-4
.csparam step = {tstep}
.csparam store = {t_store}
.csparam stop = {t_stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(outp) v(outn) v(b0)

* band 0 to 7
tran $&step $&stop $&store $&step
let vdiff = v(outp) - v(outn)
let bit = v(b0)
wrdata band_step_up.txt vdiff bit

* band 7 to 0
alterparam rising = 0
reset
tran $&step $&stop $&store $&step
let vdiff = v(outp) - v(outn)
let bit = v(b0)
wrdata band_step_down.txt vdiff bit
.endc
.end
