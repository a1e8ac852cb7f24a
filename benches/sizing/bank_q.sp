* ============================================================================
* bank_q.sp   cap_bank differential C and Q at 2.6 GHz
* ============================================================================

.include spice/cap_bank.spice

* The tank nodes sit at the running tank's common mode (cm, from the swing
* bench's outp and outn averaged over the last cycles at vtune = VDD).
.param cm = 0.43

Vdd     vdd     0       {vdd}
Vp      outp    0       dc {cm} ac 0.5
Vn      outn    0       dc {cm} ac 0.5 180
Vb0     b0      0       0
Vb1     b1      0       0
Vb2     b2      0       0
Xbank   outp outn b0 b1 b2 vdd 0 cap_bank

.csparam vddc = {vdd}

.control
set num_threads=1

* band 0 (every unit off), then band 7 (every unit on)
foreach band 0 7
  alter vb0 dc = ($band/7)*vddc
  alter vb1 dc = ($band/7)*vddc
  alter vb2 dc = ($band/7)*vddc
  op
  let supply_ua = -i(vdd)*1e6
  let tank_ua = -(i(vp) + i(vn))*1e6
  echo "band{$band}_supply_ua = $&supply_ua"
  echo "band{$band}_tank_ua = $&tank_ua"
  ac lin 1 2.6G 2.6G
  let admittance = (i(vn) - i(vp))/2
  let c_ff = imag(admittance)/(2*pi*2.6e9)*1e15
  let q = imag(admittance)/real(admittance)
  let r_ohm = real(1/admittance)
  echo "band{$band}_c_ff = $&c_ff"
  echo "band{$band}_q = $&q"
  echo "band{$band}_series_ohm = $&r_ohm"
end
.endc
.end
