* ============================================================================
* pair_cap.sp   cross_pair differential capacitance at 2.6 GHz
* ============================================================================

* The free replica finds the common mode that the tail current sets; the
* measured pair is then held there and driven differentially.
Vdd     vdd     0       {vdd}
Itail   vdd     tail    2.5m
Xpair   outp outn tail 0 cross_pair
Vp      outp    0       dc 0.4 ac 0.5
Vn      outn    0       dc 0.4 ac 0.5 180

Ireplica vdd    rtail   2.5m
Xreplica rp rn rtail 0 cross_pair

.control
set num_threads=1
op
let common = v(rp)
set common = "$&common"
alter vp dc = $common
alter vn dc = $common
ac lin 1 2.6G 2.6G
let current = (i(vn) - i(vp))/2
let cdiff_ff = imag(current)/(2*pi*2.6e9)*1e15
let gdiff_ms = real(current)*1e3
echo "common_v = $common"
echo "cdiff_ff = $&cdiff_ff"
echo "gdiff_ms = $&gdiff_ms"
.endc
