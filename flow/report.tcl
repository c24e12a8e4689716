# ==============================================================================
# report.tcl  slack by corner and power at line rate
# ==============================================================================

source $::env(SCRIPTS_DIR)/load.tcl

# ---- Design and corners ------------------------------------------------------
# The typical corner is read for the power figure alone.
set stage $::env(TOPVANE_STAGE)
set ::env(CORNERS) [concat $::env(CORNERS) typical]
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
  set spef $::env(RESULTS_DIR)/topvane_6_final.spef
  write_spef $spef
  read_spef $spef
} else {
  estimate_parasitics -placement
}

# ---- Slack -------------------------------------------------------------------
set out [open $::env(REPORTS_DIR)/topvane_$stage.rpt w]
puts $out "stage $stage"
foreach {corner path} {slow max fast min slow min fast max} {
  set slack none
  foreach p [find_timing_paths -path_delay $path -corner $corner -group_path_count 1] {
    set s [expr {[$p slack] * 1e12}]
    if {$slack eq "none" || $s < $slack} { set slack $s }
  }
  puts $out "worst_slack_${path}_${corner}_ps $slack"
}

# ---- Power at 16 Gb/s --------------------------------------------------------
# Random data toggles each comparator output on half of its slice's 4 GHz symbols; the APB
# and the resets are idle.
set_power_activity -input -activity 0.0
set_power_activity -input_ports [get_ports {q[*]}] -activity 0.5 -clock [get_clocks ck0]
set power [sta::design_power [sta::find_scene typical]]
puts $out "power_typical_w [lindex $power 3]"
close $out
