* ============================================================================
* vcm_bias.sp   prescaler common mode, enabled and disabled
* ============================================================================

.include spice/prescaler_bias.spice

* ipre from the core's tail mirror, modelled as a 50 uA source
Vdd     vdd     0       {vdd}
Ven     en      0       dc {vdd}
Ipre    vdd     ipre    50u
Xbias   ipre en vbn vcm vdd 0 prescaler_bias

.csparam vddc = {vdd}

.control
set num_threads=1

* disabled, then enabled
foreach state 0 1
  alter ven dc = $state*vddc
  op
  let supply_ua = -i(vdd)*1e6 - 50
  let vcm_v = v(vcm)
  let vbn_v = v(vbn)
  echo "en{$state}_vcm_v = $&vcm_v"
  echo "en{$state}_vbn_v = $&vbn_v"
  echo "en{$state}_supply_ua = $&supply_ua"
end

* divider current, switch drop and XRtop alone, with en high
let divider_ua = @n.xbias.xmcms.nsg13_lv_nmos[ids]*1e6
let switch_mv = (vddc - v(xbias.vtop))*1e3
let switch_ohm = switch_mv/divider_ua*1e3
let top_kohm = (v(xbias.vtop) - v(vcm))/divider_ua*1e3
echo "divider_ua = $&divider_ua"
echo "switch_mv = $&switch_mv"
echo "switch_ohm = $&switch_ohm"
echo "top_kohm = $&top_kohm"
.endc
