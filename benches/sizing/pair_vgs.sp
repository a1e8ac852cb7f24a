* ============================================================================
* pair_vgs.sp   pair gate-source voltages against channel length
* ============================================================================

* Each pair device is diode-connected at half the tail current, which is its
* operating point with the tank at rest, at the pair's own widths.
.param nlength=0.30u plength=0.13u

Vdd     vdd     0       {vdd}
In      vdd     ndrain  1.25m
Xn      ndrain ndrain 0 0 sg13_lv_nmos w=200u l={nlength} ng=8
Ip      pdrain  0       1.25m
Xp      pdrain pdrain vdd vdd sg13_lv_pmos w=280u l={plength} ng=28

.control
set num_threads=1

* sweep of both devices over length
foreach length 130 160 200 250 300 350 400 500
  alterparam nlength = {$length*1e-9}
  alterparam plength = {$length*1e-9}
  reset
  op
  let vgsn = v(ndrain)
  let vsgp = v(vdd) - v(pdrain)
  let vsum = vgsn + vsgp
  echo "nmos_vgs_l{$length}n = $&vgsn"
  echo "pmos_vsg_l{$length}n = $&vsgp"
  echo "vsum_l{$length}n = $&vsum"
end

* chosen lengths: NMOS 0.30 um, PMOS 0.13 um
alterparam nlength = 0.30u
alterparam plength = 0.13u
reset
op
let vsum = v(ndrain) + v(vdd) - v(pdrain)
let headroom = v(vdd) - vsum
echo "vsum = $&vsum"
echo "headroom = $&headroom"
.endc
