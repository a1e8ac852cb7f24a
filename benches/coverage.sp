* ============================================================================
* coverage.sp   tuning range over bands and varactor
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
* frequency is read from 4 ns on instead of after 10 ns of growth.
Ikick   outn    outp    pulse(0 15m 0.1n 10p 10p 0.1n 1)

.option method=gear reltol=1e-4
.csparam vddc = {vdd}

.control
set num_threads=1
save v(outp) v(outn)

let bit0 = vector(8)
let bit1 = vector(8)
let bit2 = vector(8)
let flow = vector(8)
let fhigh = vector(8)
let found = vector(8)
foreach band 0 1 2 3 4 5 6 7
  let bit0[$band] = $band - 2*floor($band/2)
  let bit1[$band] = floor($band/2) - 2*floor($band/4)
  let bit2[$band] = floor($band/4)
  let found[$band] = 0
end
let settle = vector(16)*0

* every band at vtune 0 V (low end) and VDD (high end)
* The 2.5 ps step reads every band at tt 0.013% to 0.019% below a 2 ps step,
* and the span's ends at ss_hot_lowcap and ff_cold 0.012% to 0.021% below.
foreach band 0 1 2 3 4 5 6 7
  alter vb0 dc = bit0[$band]*vddc
  alter vb1 dc = bit1[$band]*vddc
  alter vb2 dc = bit2[$band]*vddc
  foreach end 0 1
    alter vtune dc = $end*vddc
    tran 2.5p 10.5n 0 2.5p
    let vdiff = v(outp) - v(outn)
    let tstart = 0
    let tmiddle = 0
    let tstop = 0
    meas tran tstart when vdiff=0 rise=2 from=4n
    meas tran tmiddle when vdiff=0 rise=7 from=4n
    meas tran tstop when vdiff=0 rise=12 from=4n
    if tstart > 0
      if tmiddle > tstart
        if tstop > tmiddle
          let ghz = 10/(tstop - tstart)/1e9
          let slot = 2*$band + $end
          let settle[slot] = abs((tstop - tmiddle)/(tmiddle - tstart) - 1)*100
          if $end = 0
            echo "band{$band}_lo_ghz = $&ghz"
            let flow[$band] = ghz
          else
            echo "band{$band}_hi_ghz = $&ghz"
            let fhigh[$band] = ghz
          end
          let found[$band] = found[$band] + 1
        end
      end
    end
  end
end

* contiguous span through 2.44 GHz: grow it by every band that overlaps or
* touches it, eight passes; a band that did not oscillate at both ends is a gap
setplot const
let low = 2.44
let high = 2.44
let hit = 0
repeat 8
  foreach band 0 1 2 3 4 5 6 7
    if found[$band] = 2
      let a = flow[$band]
      let z = fhigh[$band]
      if a > z
        let a = fhigh[$band]
        let z = flow[$band]
      end
      if a <= high
        if z >= low
          let hit = 1
          if a < low
            let low = a
          end
          if z > high
            let high = z
          end
        end
      end
    end
  end
end
if hit > 0
  echo "low_ghz = $&low"
  echo "high_ghz = $&high"
end

* largest change of the period between the two halves of a window
let drift = vecmax(settle)
echo "settle_pct = $&drift"
.endc
