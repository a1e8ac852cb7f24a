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
Ven     en_src  0       {vdd}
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

* The core starts enabled from its balanced operating point. A 15 mA
* differential kick of 0.1 ns puts the tank near its final swing, so the
* division is read from 4 ns on instead of after 12 ns of growth.
Ikick   outn    outp    pulse(0 15m 0.1n 10p 10p 0.1n 1)

.option method=gear reltol=1e-4
.csparam vddc = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(outp) v(outn) v(div4)
echo "vdd $&vddc" > divide_runs.txt

* every band at vtune mid, then band 0 at VDD and band 7 at 0 V
compose bands values 0 1 2 3 4 5 6 7 0 7
compose tunes values 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 1 0
let k = 0
foreach tag b0_mid b1_mid b2_mid b3_mid b4_mid b5_mid b6_mid b7_mid b0_high b7_low
  let band = bands[k]
  alter Vb0 dc = (band - 2*floor(band/2))*vddc
  alter Vb1 dc = (floor(band/2) - 2*floor(band/4))*vddc
  alter Vb2 dc = floor(band/4)*vddc
  alter Vtune dc = tunes[k]*vddc
  tran 3p 16n 3.5n
  let vdiff = v(outp) - v(outn)
  let div4 = v(div4)
  wrdata divide_{$tag}.txt vdiff div4
  let k = k + 1
end
.endc
.end
