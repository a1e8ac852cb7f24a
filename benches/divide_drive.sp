divide_drive: prescaler chain driven from a bench source up to 2.9 GHz
* ============================================================================
* divide_drive.sp   prescaler chain from a 200 mV bench drive
* ============================================================================
.include spice/prescaler.spice
.include benches/div4_load.spice

.param fin = 1.5e9

* supplies
Vdd      VDD       0      {vdd}
Vm_bias  VDD       vdd_b  0
Vm_pre   VDD       vdd_p  0
Vm_conv  VDD       vdd_c  0

* tank-like drive, 200 mV peak differential around 0.55 V
Vsp      drive_p   0      sin(0.55  0.1 {fin})
Vsn      drive_n   0      sin(0.55 -0.1 {fin})
Rsp      drive_p   inp    100
Rsn      drive_n   inn    100

* bias current and enable
Ipre     0         ipre   50u
Rpre     ipre      0      1meg
Ven      en_drive  0      pwl(0 0 0.5n 0 0.58n {vdd})
Ren      en_drive  en     100

* chain
Xbias    ipre en vbn vcm vdd_b 0                 prescaler_bias
Xpre     inp inn vcm vbn outp outn vdd_p 0       prescaler
Xconv    outp outn en div4 vdd_c 0               cml_to_cmos
Xload    div4 VDD 0                              div4_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save v(div4) i(Vm_bias) i(Vm_pre) i(Vm_conv)

* Only the ten div4 periods after 24 ns are kept, once the input common
* mode has settled from the enable edge. divide_drive.py reads the files.
compose freqs values 1.5e9 1.85e9 2.2e9 2.55e9 2.9e9
let settle = 24e-9
let k = 0
foreach tag 1p50 1p85 2p20 2p55 2p90
  let fval = freqs[k]
  alterparam fin = $&fval
  reset
  let tstop = settle + 40/fval
  let tstep = 1/fval/40
  tran $&tstep $&tstop $&settle
  let div4 = v(div4)
  wrdata div4_{$tag}.txt div4

  * block currents, div4 near 640 MHz
  if k = 3
    meas tran i_bias avg i(Vm_bias)
    meas tran i_pre  avg i(Vm_pre)
    meas tran i_conv avg i(Vm_conv)
    let bias_ua = i_bias*1e6
    let prescaler_ma = i_pre*1e3
    let converter_ma = i_conv*1e3
    echo "idd_bias_ua = $&bias_ua"
    echo "idd_prescaler_ma = $&prescaler_ma"
    echo "idd_converter_ma = $&converter_ma"
  end
  let k = k + 1
end
.endc
.end
