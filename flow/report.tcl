# ==============================================================================
# report.tcl  slack of one corner and power at line rate
# ==============================================================================

source $::env(SCRIPTS_DIR)/load.tcl

# ---- Design and corner -------------------------------------------------------
# One corner a session. With slow and fast loaded together, clk_core's latency up to the
# divider takes the slow corner's delays at the fast one too, and the hand-off and I/O hold
# checks read tens of ps short.
set stage  $::env(TOPVANE_STAGE)
set corner $::env(TOPVANE_CORNER)
set ::env(CORNERS) $corner
set ::env(TYPICAL_LIB_FILES) $::env(TC_NLDM_LIB_FILES)
load_design $stage.odb $stage.sdc
set_propagated_clock [all_clocks]

# ---- Parasitics --------------------------------------------------------------
# Extracted again here: the tree builder names the phase trees' buffers and nets after
# ck_ph[k], and read_spef cannot find those escaped names in the flow's own SPEF, which left
# 334 clock nets without wire RC. Renaming them first keeps every net's parasitics.
if {$stage eq "6_final"} {
  set block [ord::get_db_block]
  foreach object [concat [$block getNets] [$block getInsts]] {
    set name [$object getName]
    if {[string first {ck_ph[} $name] >= 0 && ![string equal -length 6 $name {ck_ph[}]} {
      $object rename [string map {[ _ ] _} $name]
    }
  }
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $::env(RCX_RULES)
  set spef $::env(RESULTS_DIR)/topvane_${stage}_$corner.spef
  write_spef $spef
  read_spef $spef
} else {
  estimate_parasitics -placement
}

# ---- Slack -------------------------------------------------------------------
set prefix $::env(REPORTS_DIR)/topvane_${stage}_$corner
set out [open $prefix.rpt w]
puts $out "stage $stage corner $corner"
foreach path {max min} {
  set slack none
  foreach p [find_timing_paths -path_delay $path -group_path_count 1] {
    set s [expr {[$p slack] * 1e12}]
    if {$slack eq "none" || $s < $slack} { set slack $s }
  }
  puts $out "worst_slack_${path}_ps $slack"
}
report_checks -path_delay max -format full_clock_expanded > ${prefix}_setup.rpt
report_checks -path_delay min -format full_clock_expanded > ${prefix}_hold.rpt

# ---- Power at 16 Gb/s --------------------------------------------------------
# Random data toggles each comparator output on half of its slice's 4 GHz symbols; the APB
# and the resets are idle.
if {$corner eq "typical"} {
  set_power_activity -input -activity 0.0
  set_power_activity -input_ports [get_ports {q[*]}] -activity 0.5 -clock [get_clocks ck0]
  set power [sta::design_power [sta::find_scene typical]]
  puts $out "power_w [lindex $power 3]"
}
close $out
