# ============================================================================
# synth_counter.tcl   freq_counter onto sg13g2_stdcell for the power bench
# ============================================================================

set lib $::env(COUNTER_LIB)
set out $::env(COUNTER_OUT)

yosys read_slang rtl/freq_counter.sv
yosys synth -top freq_counter -flatten
yosys dfflibmap -liberty $lib
yosys abc -liberty $lib
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys tee -o $out.stat stat -liberty $lib
yosys write_json $out.json
