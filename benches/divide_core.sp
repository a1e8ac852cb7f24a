* ============================================================================
* divide_core.sp   core into prescaler at every band
* ============================================================================

.include spice/vco_core.spice
.include spice/prescaler.spice
.include spice/armtank.spice
.include benches/div4_load.spice

* supply and reference
Vdd     vdd_src 0       {vdd}
Rdd     vdd_src vdd     0.2
Vss     vss     0       0
Iref    vdd     iref    50u
Rref    vdd     iref    1meg

* controls; the loop below sets band and vtune
Vtune   tune_src 0      0
Rtune   tune_src vtune  1k
Ven     en_src  0       pwl(0 0 1n 0 1.1n {vdd})
Ren     en_src  en      100
Vb0     b0_src  0       0
Vb1     b1_src  0       0
Vb2     b2_src  0       0
Rb0     b0_src  b0      100
Rb1     b1_src  b1      100
Rb2     b2_src  b2      100

* macro with its loads
Xdut    outp outn div4 vtune b0 b1 b2 en iref vdd vss armtank
Clop    outp    vss     20f
Clon    outn    vss     20f
Xload   div4 vdd vss div4_load

* 1 mV differential kick at the enable edge
Ikick   outn    outp    pwl(0 0 1n 0 1.05n 20u 1.1n 0)

.option method=gear reltol=1e-4
.csparam vddc = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(outp) v(outn) v(div4)
echo "vdd $&vddc" > divide_runs.txt

* band 0, vtune mid
alter Vb0 dc = 0*vddc
alter Vb1 dc = 0*vddc
alter Vb2 dc = 0*vddc
alter Vtune dc = vddc/2
tran 2p 70n 30n
let vdiff = v(outp) - v(outn)
let div4 = v(div4)
wrdata divide_b0_mid.txt vdiff div4

* band 1, vtune mid
alter Vb0 dc = 1*vddc
alter Vb1 dc = 0*vddc
alter Vb2 dc = 0*vddc
alter Vtune dc = vddc/2
tran 2p 70n 30n
let vdiff = v(outp) - v(outn)
let div4 = v(div4)
wrdata divide_b1_mid.txt vdiff div4

* band 2, vtune mid
alter Vb0 dc = 0*vddc
alter Vb1 dc = 1*vddc
alter Vb2 dc = 0*vddc
alter Vtune dc = vddc/2
tran 2p 70n 30n
let vdiff = v(outp) - v(outn)
let div4 = v(div4)
wrdata divide_b2_mid.txt vdiff div4

* band 3, vtune mid
alter Vb0 dc = 1*vddc
alter Vb1 dc = 1*vddc
alter Vb2 dc = 0*vddc
alter Vtune dc = vddc/2
tran 2p 70n 30n
let vdiff = v(outp) - v(outn)
let div4 = v(div4)
wrdata divide_b3_mid.txt vdiff div4

* band 4, vtune mid
alter Vb0 dc = 0*vddc
alter Vb1 dc = 0*vddc
alter Vb2 dc = 1*vddc
alter Vtune dc = vddc/2
tran 2p 70n 30n
let vdiff = v(outp) - v(outn)
let div4 = v(div4)
wrdata divide_b4_mid.txt vdiff div4

* band 5, vtune mid
alter Vb0 dc = 1*vddc
alter Vb1 dc = 0*vddc
alter Vb2 dc = 1*vddc
alter Vtune dc = vddc/2
tran 2p 70n 30n
let vdiff = v(outp) - v(outn)
let div4 = v(div4)
wrdata divide_b5_mid.txt vdiff div4

* band 6, vtune mid
alter Vb0 dc = 0*vddc
alter Vb1 dc = 1*vddc
alter Vb2 dc = 1*vddc
alter Vtune dc = vddc/2
tran 2p 70n 30n
let vdiff = v(outp) - v(outn)
let div4 = v(div4)
wrdata divide_b6_mid.txt vdiff div4

* band 7, vtune mid
alter Vb0 dc = 1*vddc
alter Vb1 dc = 1*vddc
alter Vb2 dc = 1*vddc
alter Vtune dc = vddc/2
tran 2p 70n 30n
let vdiff = v(outp) - v(outn)
let div4 = v(div4)
wrdata divide_b7_mid.txt vdiff div4

* band 0, vtune high
alter Vb0 dc = 0*vddc
alter Vb1 dc = 0*vddc
alter Vb2 dc = 0*vddc
alter Vtune dc = vddc
tran 2p 70n 30n
let vdiff = v(outp) - v(outn)
let div4 = v(div4)
wrdata divide_b0_high.txt vdiff div4

* band 7, vtune low
alter Vb0 dc = 1*vddc
alter Vb1 dc = 1*vddc
alter Vb2 dc = 1*vddc
alter Vtune dc = 0
tran 2p 70n 30n
let vdiff = v(outp) - v(outn)
let div4 = v(div4)
wrdata divide_b7_low.txt vdiff div4

.endc
.end
