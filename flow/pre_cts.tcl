# ==============================================================================
# pre_cts.tcl  clk_core root sizing before the clock tree
# ==============================================================================

# The root gate drives the whole clk_core tree, so it gets the largest inverter of its VT.
# It is also marked dont_touch: repair_clock_inverters would copy it and delete the original,
# taking the generated clock with it, and the tree builder then crashes.
set root_pin  [get_property [get_clocks clk_core] sources]
set root_inst [get_cells -of_objects $root_pin]
set root_cell [get_property $root_inst ref_name]
if {![regexp {^(INV|BUF)[a-z0-9]*_(ASAP7_75t_[A-Z]+)$} $root_cell -> kind tail]} {
  error "clk_core root is $root_cell, not an inverter or buffer"
}
set strong [expr {$kind eq "INV" ? "INVx13_$tail" : "BUFx16f_$tail"}]
replace_cell $root_inst $strong
set_dont_touch $root_inst
puts "clk_core root [get_full_name $root_inst]: $root_cell -> $strong"
