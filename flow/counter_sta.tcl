# ============================================================================
# counter_sta.tcl   routed freq_counter timed at one Liberty corner
# ============================================================================

set corner  $::env(COUNTER_CORNER)
set results $::env(COUNTER_RESULTS)
set paths   $::env(COUNTER_PATHS)

# ----------------------------------------------------------------------------
# Design, parasitics and constraints
# ----------------------------------------------------------------------------

foreach library $::env(COUNTER_LIBERTY) {
    read_liberty $library
}
read_db $results/6_final.odb
read_spef $results/6_final.spef

# The SDC sets loads after the parasitics were read, and OpenSTA times a
# later load wrongly until the SPEF is read again.
set ::clock_tree_built 1
read_sdc $::env(COUNTER_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# A constraint hole would leave paths without a slack, so any finding stops
# the run.
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock \
    -loops -generated_clocks
set findings [string trim [sta::redirect_string_end]]
if {$findings ne ""} {
    error "check_setup found:\n$findings"
}

# ----------------------------------------------------------------------------
# Worst slack
# ----------------------------------------------------------------------------

proc figure {name value} {
    puts [format "corner %s %s_ns %.4f" $::corner $name $value]
}

figure setup [worst_slack -max]
figure hold  [worst_slack -min]

sta::redirect_string_begin
report_check_types -min_pulse_width -digits 4
set widths [sta::redirect_string_end]
if {![regexp {(-?[0-9]+\.[0-9]+) \((MET|VIOLATED)\)} $widths -> width]} {
    error "no minimum pulse width check in:\n$widths"
}
figure pulse_width $width

# ----------------------------------------------------------------------------
# Clear race at the STOP edge
# ----------------------------------------------------------------------------

# The clear rises on the edge that loads count and reaches the fast
# counter's outputs through its reset arcs, which OpenSTA skips by default.
# They are enabled for this one hold check alone, because every other path
# through a reset arc starts a crossing that the synchronisers handle.
set sta_preset_clear_arcs_enabled 1
set clear_register [get_cells {clear*}]
set fast_outputs   [get_pins -of_objects [get_cells {count_bit0* count_upper*}] \
                        -filter "direction == output"]
set count_register [get_cells {count[*}]

set race [find_timing_paths -path_delay min -from $clear_register \
              -through $fast_outputs -to $count_register]
if {[llength $race] != 1} {
    error "no hold path from the clear through the fast counter into count"
}
figure clear_race [get_property [lindex $race 0] slack]

report_checks -path_delay min -from $clear_register -through $fast_outputs \
    -to $count_register -format full_clock_expanded -digits 3 > $paths.race
set sta_preset_clear_arcs_enabled 0

# ----------------------------------------------------------------------------
# Path reports
# ----------------------------------------------------------------------------

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 > $paths
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 >> $paths
report_check_types -max_slew -max_capacitance -max_fanout -violators \
    -digits 3 >> $paths
report_clock_skew -digits 3 >> $paths
