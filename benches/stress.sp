stress: device voltages over every MOS device of the macro
* ============================================================================
* stress.sp   device voltages at the band ends, vtune = VDD
* ============================================================================

.include spice/vco_core.spice
.include spice/prescaler.spice
.include spice/armtank.spice
.include benches/div4_load.spice

* supply and reference
Vdd     vdd     0       {vdd}
Iref    vdd     iref    50u
Rref    vdd     iref    1meg

* controls, band set by the loop below
Ven     en_src  0       {vdd}
Ren     en_src  en      100
Vtune   tune_src 0      {vdd}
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

* The core starts enabled from its balanced operating point, so a 10 mV
* differential kick at 0.1 ns starts each run.
Ikick   outn    outp    pulse(0 100u 0.1n 10p 10p 0.2n 1)

* interp writes the output on the 2 ps grid of tran, which keeps each raw
* file at a fixed size (about 60 MB)
.option method=gear reltol=1e-4 interp
.csparam vddc = {vdd}

.control
set num_threads=1
set filetype=binary

* The device list is read from the expanded netlist, after signoff has put in
* the cells that this run simulates. Every node voltage is saved, because the
* extracted core's net names are only known from that listing. ngspice cuts
* long model lines in the listing, which the post script does not read.
listing e > stress_listing.txt
save allv

* bands 0 and 7 at vtune = VDD, through start-up into steady oscillation
foreach band 0 7
  alter vb0 dc = ($band/7)*vddc
  alter vb1 dc = ($band/7)*vddc
  alter vb2 dc = ($band/7)*vddc
  tran 2p 25n
  write stress_band{$band}.raw
end
.endc
