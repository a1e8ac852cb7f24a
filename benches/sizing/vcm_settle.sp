* ============================================================================
* vcm_settle.sp   prescaler common mode after an enable edge
* ============================================================================

.include spice/prescaler.spice
.include benches/div4_load.spice

* supplies, with the bias block on its own meter
Vdd      VDD       0      {vdd}
Vm_bias  VDD       vdd_b  0

* divide_drive's drive at 2.55 GHz, and the enable edge at 0.5 ns
Vsp      drive_p   0      sin(0.55  0.1 2.55e9)
Vsn      drive_n   0      sin(0.55 -0.1 2.55e9)
Rsp      drive_p   inp    100
Rsn      drive_n   inn    100
Ipre     0         ipre   50u
Rpre     ipre      0      1meg
Ven      en_drive  0      pwl(0 0 0.5n 0 0.58n {vdd})
Ren      en_drive  en     100

* chain
Xbias    ipre en vbn vcm vdd_b 0                 prescaler_bias
Xpre     inp inn vcm vbn outp outn VDD 0         prescaler
Xconv    outp outn en div4 VDD 0                 cml_to_cmos
Xload    div4 VDD 0                              div4_load

.csparam vddc = {vdd}

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vcm) v(en) i(Vm_bias)
tran 10p 80n

* settled level over the last 5 ns, then the approach to it
meas tran t_enable when v(en)=vddc/2 rise=1
meas tran vcm_final avg v(vcm) from=75n to=80n
meas tran vcm_24ns find v(vcm) at=24.5n
let error = abs(v(vcm) - vcm_final)
meas tran t_10mv when error=0.01 fall=last
meas tran t_50mv when error=0.05 fall=last
let settle_10mv_ns = (t_10mv - t_enable)*1e9
let settle_50mv_ns = (t_50mv - t_enable)*1e9
echo "vcm_final_v = $&vcm_final"
echo "vcm_24ns_v = $&vcm_24ns"
echo "settle_50mv_ns = $&settle_50mv_ns"
echo "settle_10mv_ns = $&settle_10mv_ns"
.endc
