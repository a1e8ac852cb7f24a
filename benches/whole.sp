* ============================================================================
* whole.sp   whole circuit with the counter in d_cosim
* ============================================================================

.include spice/vco_core.spice
.include spice/prescaler.spice
.include spice/armtank.spice
.include benches/div4_load.spice

.param band = 3
.param tune = {vdd/2}
.param b0 = {band - 2*floor(band/2)}
.param b1 = {floor(band/2) - 2*floor(band/4)}
.param b2 = {floor(band/4)}

* supply and reference
Vdd     vdd_src 0       {vdd}
Rdd     vdd_src vdd     0.2
Vss     vss     0       0
Iref    vdd     iref    50u
Rref    vdd     iref    1meg

* controls, from a 1 kOhm tune source and 100 ps logic edges
Vtune   tune_src 0      {tune}
Rtune   tune_src vtune  1k
Ven     en_src  0       pwl(0 0 1n 0 1.1n {vdd})
Ren     en_src  en      100
Vb0     b0_src  0       {b0*vdd}
Vb1     b1_src  0       {b1*vdd}
Vb2     b2_src  0       {b2*vdd}
Rb0     b0_src  b0      100
Rb1     b1_src  b1      100
Rb2     b2_src  b2      100

* macro with its loads: LO buffers and the counter's clock input
Xdut    outp outn div4 vtune b0 b1 b2 en iref vdd vss armtank
Clop    outp    vss     20f
Clon    outn    vss     20f
Xload   div4 vdd vss div4_load

* 1 mV differential kick at the enable edge
Ikick   outn    outp    pwl(0 0 1n 0 1.05n 20u 1.1n 0)

* counter: 20 MHz reference, reset release, test_en, window 4
* Two 1 ns reference pulses clock the reset synchroniser, so that the 20 MHz
* reference starts at edge k (10 ns) and the gate opens at 60 ns, once the
* tank runs at its final swing.
Vref    ref_clk 0       pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
Vsync   ref     ref_clk pwl(0 0 3n 0 3.1n {vdd} 4n {vdd} 4.1n 0 6n 0 6.1n {vdd} 7n {vdd} 7.1n 0)
Vrst    rst     0       pwl(0 0 2n 0 2.1n {vdd})
Vten    ten     0       pwl(0 0 8n 0 8.1n {vdd})
Vw1     w1      0       0
Vw0     w0      0       0
Abits   [div4 ref rst ten w1 w0] [d_div4 d_ref d_rst d_ten d_w1 d_w0] to_bits
Acount  [d_div4 d_ref d_rst d_ten d_w1 d_w0]
+       [d_done d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+       counter
Alevels [d_done d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+       [done c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0]
+       to_levels

* Bridge delays are set explicitly because XSPICE defaults them to 1 ns.
.model to_bits   adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_levels dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model counter   d_cosim simulation="$ROOT/build/cosim/freq_counter_cosim.so"

.option method=gear reltol=1e-4
.csparam vddc = {vdd}

.control
set num_threads=1
save v(outp) v(outn) v(div4) v(done) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7)
+ v(c8) v(c9) v(c10) v(c11) v(c12) v(c13) v(c14) v(c15) v(c16) v(c17) v(c18) v(c19)
* Nothing before 55 ns is kept, because the post script reads the gate alone.
tran 3p 314n 55n 3p

* count at done; without done nothing is printed and the post script fails
let half = vddc/2
let t_done = 0
meas tran t_done when v(done)=$&half rise=1
if t_done > 0
  let t_read = t_done + 2n
  meas tran c0v  find v(c0)  at=$&t_read
  meas tran c1v  find v(c1)  at=$&t_read
  meas tran c2v  find v(c2)  at=$&t_read
  meas tran c3v  find v(c3)  at=$&t_read
  meas tran c4v  find v(c4)  at=$&t_read
  meas tran c5v  find v(c5)  at=$&t_read
  meas tran c6v  find v(c6)  at=$&t_read
  meas tran c7v  find v(c7)  at=$&t_read
  meas tran c8v  find v(c8)  at=$&t_read
  meas tran c9v  find v(c9)  at=$&t_read
  meas tran c10v find v(c10) at=$&t_read
  meas tran c11v find v(c11) at=$&t_read
  meas tran c12v find v(c12) at=$&t_read
  meas tran c13v find v(c13) at=$&t_read
  meas tran c14v find v(c14) at=$&t_read
  meas tran c15v find v(c15) at=$&t_read
  meas tran c16v find v(c16) at=$&t_read
  meas tran c17v find v(c17) at=$&t_read
  meas tran c18v find v(c18) at=$&t_read
  meas tran c19v find v(c19) at=$&t_read
  let count = (c0v gt half) + 2*(c1v gt half) + 4*(c2v gt half) + 8*(c3v gt half)
  let count = count + 16*(c4v gt half) + 32*(c5v gt half) + 64*(c6v gt half) + 128*(c7v gt half)
  let count = count + 256*(c8v gt half) + 512*(c9v gt half) + 1024*(c10v gt half)
  let count = count + 2048*(c11v gt half) + 4096*(c12v gt half) + 8192*(c13v gt half)
  let count = count + 16384*(c14v gt half) + 32768*(c15v gt half) + 65536*(c16v gt half)
  let count = count + 131072*(c17v gt half) + 262144*(c18v gt half) + 524288*(c19v gt half)
  let done_ns = t_done*1e9
  echo "count = $&count"
  echo "done_ns = $&done_ns"
  echo "count $&count" > whole_count.txt
  echo "done_ns $&done_ns" >> whole_count.txt
  echo "vdd $&vddc" >> whole_count.txt
end

* waves for the post script
let vdiff = v(outp) - v(outn)
let div4 = v(div4)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata whole_wave.txt vdiff div4
.endc
.end
