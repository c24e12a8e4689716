# ==============================================================================
# constraint.sdc  rx_core timing (ps, fF)
# ==============================================================================

set ph_period   250.0
set core_period 2000.0

# ---- Bench phases ------------------------------------------------------------
for {set k 0} {$k < 4} {incr k} {
  set rise [expr {62.5 * $k}]
  create_clock -name ck$k -period $ph_period -waveform [list $rise [expr {$rise + 125.0}]] \
    [get_ports "ck_ph\[$k\]"]
}

# ---- clk_core ----------------------------------------------------------------
# Defined on the gate after the divider's register (rx_clk's driver). On the register's own
# output the tree builder crashes.
set core_root [get_pins -of_objects [get_nets rx_clk] -filter "direction==output"]
create_generated_clock -name clk_core -source [get_ports {ck_ph[0]}] -divide_by 8 $core_root

# ---- Hand-off into clk_core --------------------------------------------------
# hold_k is loaded (15 - k) slots before the clk_core edge that takes it and next changes
# (17 + k) slots after it, which is the fifth edge of its own phase after the capture
# (the sixth for slice 3 on ck0). The hold check sits on that edge.
foreach k {1 2 3} {
  set_multicycle_path -setup -start 4 -from [get_clocks ck$k] -to [get_clocks clk_core]
  set_multicycle_path -hold  -start 7 -from [get_clocks ck$k] -to [get_clocks clk_core]
}
set_multicycle_path -setup -start 3 -from [get_clocks ck0] -to [get_clocks clk_core]
set_multicycle_path -hold  -start 7 -from [get_clocks ck0] -to [get_clocks clk_core]

# ---- Comparator outputs ------------------------------------------------------
# Slice k's q is valid from 90 ps to 300 ps after the falling edge of ck_ph[k].
for {set k 0} {$k < 4} {incr k} {
  set slice_q [get_ports [lmap j {0 1 2 3 4 5 6} {format "q\[%d\]" [expr {7 * $k + $j}]}]]
  set_input_delay -clock ck$k -clock_fall -max 90.0 $slice_q
  set_input_delay -clock ck$k -clock_fall -min 50.0 $slice_q
}

# ---- APB and outputs on clk_core ---------------------------------------------
set apb_in [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay  -clock clk_core -max 600.0 $apb_in
set_input_delay  -clock clk_core -min 0.0   $apb_in

set core_out [get_ports {prdata[*] pready pslverr rx_data[*] rx_valid rx_err[*] trim[*] cal \
                         cal_thr[*] chk_locked chk_errors[*] chk_bits[*] chk_relocks[*]}]
set_output_delay -clock clk_core -max 600.0 $core_out
set_output_delay -clock clk_core -min 0.0   $core_out
set_load 2.0 [all_outputs]

# ---- Resets ------------------------------------------------------------------
# Both are caught asynchronously and released through synchronisers.
set_false_path -from [get_ports {por_n rst_n}]

# ---- Derate ------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
