* ============================================================================
* tail_settle.sp   tail gate settling from the enable edge
* ============================================================================

* The pair with its drains joined is the tail's DC load: one NMOS and one
* PMOS diode stack, as the core sits before it oscillates.
Vdd     vdd     0       {vdd}
Iref    vdd     iref    50u
Rref    vdd     iref    1meg
Ven     en_src  0       pwl(0 0 1n 0 1.075n {vdd})
Ren     en_src  en      100
Xmirror iref en tail ipre vdd 0 tail_mirror
Vprobe  tail    load    0
Xpair   drain drain load 0 cross_pair
Xipre   ipre ipre 0 0 sg13_lv_nmos w=4u l=1u ng=2

.option method=gear reltol=1e-4
.csparam vddc = {vdd}

.control
set num_threads=1
save v(en) v(xmirror.gate) v(tail) i(vprobe)
tran 2p 40n 0 2p

let tenable = 0
let vgate = 0
let current = 0
meas tran tenable when v(en)=vddc/2 rise=1
meas tran vgate avg v(xmirror.gate) from=35n to=40n
meas tran current avg i(vprobe) from=35n to=40n
meas tran vtail avg v(tail) from=35n to=40n

* gate within 1% of its step from VDD
if tenable > 0
  let level = vgate + 0.01*(vddc - vgate)
  let tgate = 0
  meas tran tgate when v(xmirror.gate)=level fall=1
  if tgate > tenable
    let gate_ns = (tgate - tenable)*1e9
    echo "gate_ns = $&gate_ns"
  end
end

* tail current at 90%
if tenable > 0
  if current > 0
    let level = 0.9*current
    let ttail = 0
    meas tran ttail when i(vprobe)=level rise=1
    if ttail > tenable
      let tail_ns = (ttail - tenable)*1e9
      let tail_ma = current*1e3
      echo "tail_ns = $&tail_ns"
      let tail_vsd = vddc - vtail
      echo "tail_ma = $&tail_ma"
      echo "tail_vsd = $&tail_vsd"
    end
  end
end
.endc
