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
Vb0     b0      0       dc 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
Vb1     b1      0       dc 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
Vb2     b2      0       dc 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
Xbank   outp outn b0 b1 b2 vdd 0 cap_bank

* bit-0 tie rppd alone, 0.1 V across it
Vres    res     0       dc 0.1
Xres    res     0       0       rppd  w=0.5u l=5u

.csparam vddc = {vdd}
.csparam cmc = {cm}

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
  if $band = 0
    let tie0_nmos_kohm = 1e-3/@n.xbank.xtp0.nsg13_lv_nmos[gds]
    let tie2_nmos_kohm = 1e-3/@n.xbank.xtp2.nsg13_lv_nmos[gds]
    echo "tie0_nmos_kohm = $&tie0_nmos_kohm"
    echo "tie2_nmos_kohm = $&tie2_nmos_kohm"
    let tie0_rppd_kohm = -0.1/i(vres)*1e-3
    echo "tie0_rppd_kohm = $&tie0_rppd_kohm"
  end
  if $band = 7
    let switch0_ohm = 1/@n.xbank.xsw0.nsg13_lv_nmos[gds]
    let switch2_ohm = 1/@n.xbank.xsw2.nsg13_lv_nmos[gds]
    echo "switch0_ohm = $&switch0_ohm"
    echo "switch2_ohm = $&switch2_ohm"
  end
  ac lin 1 2.6G 2.6G
  let admittance = (i(vn) - i(vp))/2
  let c_ff = imag(admittance)/(2*pi*2.6e9)*1e15
  let q = imag(admittance)/real(admittance)
  let r_ohm = real(1/admittance)
  echo "band{$band}_c_ff = $&c_ff"
  echo "band{$band}_q = $&q"
  echo "band{$band}_series_ohm = $&r_ohm"
end

* Band 7 to 0 at 2 ns with the tank held at cm: the ties carry the plate
* charge, and the tank sources supply only what the plates hold to VSS,
* because each MIM discharges through its own tie.
save v(xbank.bp0) v(xbank.bp1) v(xbank.bp2) i(vp) i(vn)
+ @n.xbank.xtp0.nsg13_lv_nmos[ids] @n.xbank.xtn0.nsg13_lv_nmos[ids]
+ @n.xbank.xtp1.nsg13_lv_nmos[ids] @n.xbank.xtn1.nsg13_lv_nmos[ids]
+ @n.xbank.xtp2.nsg13_lv_nmos[ids] @n.xbank.xtn2.nsg13_lv_nmos[ids]
tran 10p 62n
let tie_a = @n.xbank.xtp0.nsg13_lv_nmos[ids] + @n.xbank.xtn0.nsg13_lv_nmos[ids]
let tie_b = @n.xbank.xtp1.nsg13_lv_nmos[ids] + @n.xbank.xtn1.nsg13_lv_nmos[ids]
let tie_c = @n.xbank.xtp2.nsg13_lv_nmos[ids] + @n.xbank.xtn2.nsg13_lv_nmos[ids]
let charge_a = integ(tie_a)
let charge_b = integ(tie_b)
let charge_c = integ(tie_c)
let charge_tank = integ(-(i(vp) + i(vn)))
let last = length(time) - 1
let tie_charge_pc = (charge_a[last] + charge_b[last] + charge_c[last])*1e12
let tank_charge_pc = charge_tank[last]*1e12
echo "tie_charge_pc = $&tie_charge_pc"
echo "tank_charge_pc = $&tank_charge_pc"

* plate level at the end, and the time after the bit edge to 63% of it
let level_a = v(xbank.bp0)[last]
let level_b = v(xbank.bp1)[last]
let level_c = v(xbank.bp2)[last]
let mark_a = 0.632*level_a
let mark_b = 0.632*level_b
let mark_c = 0.632*level_c
meas tran rise_a when v(xbank.bp0) = mark_a rise=1
meas tran rise_b when v(xbank.bp1) = mark_b rise=1
meas tran rise_c when v(xbank.bp2) = mark_c rise=1
let plate0_tau_ns = (rise_a - 2.05e-9)*1e9
let plate1_tau_ns = (rise_b - 2.05e-9)*1e9
let plate2_tau_ns = (rise_c - 2.05e-9)*1e9
let plate0_pf = charge_a[last]/2/level_a*1e12
let plate2_pf = charge_c[last]/2/level_c*1e12
echo "plate_level_v = $&level_c"
echo "plate0_tau_ns = $&plate0_tau_ns"
echo "plate1_tau_ns = $&plate1_tau_ns"
echo "plate2_tau_ns = $&plate2_tau_ns"
echo "plate0_pf = $&plate0_pf"
echo "plate2_pf = $&plate2_pf"
.endc
.end
