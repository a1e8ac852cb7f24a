* ============================================================================
* swing.sp   differential swing at the band and varactor ends
* ============================================================================

.include spice/vco_core.spice
.include spice/prescaler.spice
.include spice/armtank.spice
.include benches/div4_load.spice

* supply and reference
Vdd     vdd     0       {vdd}
Iref    vdd     iref    50u
Rref    vdd     iref    1meg

* controls, set by the loop below
Ven     en_src  0       {vdd}
Ren     en_src  en      100
Vtune   tune_src 0      0
Rtune   tune_src vtune  1k
Vb0     b0_src  0       0
Vb1     b1_src  0       0
Vb2     b2_src  0       0
Rb0     b0_src  b0      100
Rb1     b1_src  b1      100
Rb2     b2_src  b2      100

* macro with its loads: LO buffers and the counter's clock input
Xdut    outp outn div4 vtune b0 b1 b2 en iref vdd 0 armtank
Clop    outp    0       20f
Clon    outn    0       20f
Xload   div4 vdd 0 div4_load

* The core starts enabled from its balanced operating point. A 15 mA
* differential kick of 0.1 ns puts the tank near its final swing, so the
* swing read from 12 ns to 18 ns is within 0.021% of a read from 24 ns to
* 30 ns after a small kick (tt).
Ikick   outn    outp    pulse(0 15m 0.1n 10p 10p 0.1n 1)

.option method=gear reltol=1e-4
.csparam vddc = {vdd}

.control
set num_threads=1
save v(outp) v(outn)

* bands 0 and 7 at vtune 0 V (low end) and VDD (high end)
let amplitude = vector(4)
let found = vector(4)*0
foreach band 0 7
  alter vb0 dc = ($band/7)*vddc
  alter vb1 dc = ($band/7)*vddc
  alter vb2 dc = ($band/7)*vddc
  foreach end 0 1
    alter vtune dc = $end*vddc
    tran 2p 18n 0 2p
    let vdiff = v(outp) - v(outn)
    let peak = 0
    let trough = 0
    meas tran peak max vdiff from=12n to=18n
    meas tran trough min vdiff from=12n to=18n
    if peak > 0
      if trough < 0
        let mv = (peak - trough)/2*1e3
        if $end = 0
          echo "band{$band}_lo_mv = $&mv"
        else
          echo "band{$band}_hi_mv = $&mv"
        end
        let slot = 2*$band/7 + $end
        let amplitude[slot] = mv
        let found[slot] = 1
      end
    end
  end
end

setplot const
if vecmin(found) = 1
  let least = vecmin(amplitude)
  echo "amplitude_mv = $&least"
end
.endc
