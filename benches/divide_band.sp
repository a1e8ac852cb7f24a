divide_band: core into prescaler at one band, for mismatch runs
* ============================================================================
* divide_band.sp   core into prescaler at one band and varactor end
* ============================================================================

.include spice/vco_core.spice
.include spice/prescaler.spice
.include spice/armtank.spice
.include benches/div4_load.spice

* band 0 runs at vtune = VDD (highest frequency) and band 7 at 0 V (lowest
* frequency and swing); signoff's at = {band = ...} sets the band
.param band = 0
.param tune = {vdd*(1 - band/7)}
.param bit0 = {vdd*(band - 2*floor(band/2))}
.param bit1 = {vdd*(floor(band/2) - 2*floor(band/4))}
.param bit2 = {vdd*floor(band/4)}

* supply and reference
Vdd     vdd_src 0       {vdd}
Rdd     vdd_src vdd     0.2
Vss     vss     0       0
Iref    vdd     iref    50u
Rref    vdd     iref    1meg

* controls
Vtune   tune_src 0      {tune}
Rtune   tune_src vtune  1k
Ven     en_src  0       pwl(0 0 1n 0 1.1n {vdd})
Ren     en_src  en      100
Vb0     b0_src  0       {bit0}
Vb1     b1_src  0       {bit1}
Vb2     b2_src  0       {bit2}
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

tran 2p 36n 20n
let vdiff = v(outp) - v(outn)
let div4 = v(div4)
wrdata divide_band.txt vdiff div4
.endc
.end
