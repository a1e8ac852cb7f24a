pushing: frequency against supply and vtune at band 3
* ============================================================================
* pushing.sp   supply pushing and varactor gain at band 3, vtune 0.6 V
* ============================================================================

.include spice/vco_core.spice
.include spice/prescaler.spice
.include spice/armtank.spice
.include benches/div4_load.spice

* levels and step times
.param supply_step = 0.06
.param tune = 0.6
.param tune_step = 0.02
.param step1 = 36n
.param step2 = 60n
.param step3 = 84n
.param stop = 108n
.param edge = 1n

* The supply steps from VDD - 30 mV to VDD + 30 mV at step1 and back to VDD
* at step2. vtune then steps from 0.59 V to 0.61 V at step3.
Vdd     vdd     0       pwl(0 {vdd - supply_step/2} {step1} {vdd - supply_step/2}
+                           {step1 + edge} {vdd + supply_step/2} {step2} {vdd + supply_step/2}
+                           {step2 + edge} {vdd})
Iref    vdd     iref    50u
Rref    vdd     iref    1meg

* Band 3 and enable come from logic on the same supply, so the on switches
* see the step too.
Ren     vdd     en      100
Rb0     vdd     b0      100
Rb1     vdd     b1      100
Rb2     0       b2      100
Vtune   tune_src 0      pwl(0 {tune} {step2} {tune} {step2 + edge} {tune - tune_step/2}
+                           {step3} {tune - tune_step/2} {step3 + edge} {tune + tune_step/2})
Rtune   tune_src vtune  1k

* macro with its loads: LO buffers and the counter's clock input
Xdut    outp outn div4 vtune b0 b1 b2 en iref vdd 0 armtank
Clop    outp    0       20f
Clon    outn    0       20f
Xload   div4 vdd 0 div4_load

* 0.5 pC differential kick, as in tuning.sp
Ikick   outn    outp    pulse(0 5m 0.1n 10p 10p 0.1n 1)

.option method=gear reltol=1e-4
.csparam vddc = {vdd}
.csparam supply_step = {supply_step}
.csparam tune_step = {tune_step}
.csparam step1 = {step1}
.csparam step2 = {step2}
.csparam step3 = {step3}
.csparam stop = {stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(outp) v(outn)

echo "supply_step $&supply_step" > pushing_steps.txt
echo "tune_step $&tune_step" >> pushing_steps.txt
echo "step1 $&step1" >> pushing_steps.txt
echo "step2 $&step2" >> pushing_steps.txt
echo "step3 $&step3" >> pushing_steps.txt
echo "stop $&stop" >> pushing_steps.txt

tran 2p $&stop 0 2p
let vdiff = v(outp) - v(outn)
wrdata pushing.txt vdiff
.endc
.end
