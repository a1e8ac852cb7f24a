# ============================================================================
# extract.tcl   capacitance-only Magic extraction of the drawn core
# ============================================================================

set out build/layout
gds read $out/vco_core.gds
cd $out

proc extract_spice {file} {
    extract do local
    extract no resistance
    extract all
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice -o $file
}

load vco_core
select top cell
extract_spice vco_core.magic.spice

# The varactor cell alone, for the capacitance that its model already holds.
# G1 is the bar that the core wires to outp, G2 the one to outn.
load svaricap
foreach {name x y} {G1 10.0 10.63 G2 10.0 0.14 W 0.39 5.4} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c m1
}
extract_spice svaricap.magic.spice
quit -noprompt
