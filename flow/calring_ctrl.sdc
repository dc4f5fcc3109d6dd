# ==============================================================================
# calring_ctrl.sdc         Constraints of calring_ctrl on sky130hd
# ==============================================================================

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

# div_clk is the top band divided by 16, about 100 MHz at ff.
set ref_period  40.0
set div_period  10.0
set apb_period  10.0

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_clk -period $div_period [get_ports div_clk]
create_clock -name pclk    -period $apb_period [get_ports pclk]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# The three clocks have no phase relation. -allow_paths keeps the crossings
# timed, so that each one takes the bound given under Crossings below, and a
# crossing left out of that list shows as a failing synchronous path.
set_clock_groups -asynchronous -allow_paths \
    -group [get_clocks ref_clk] -group [get_clocks div_clk] -group [get_clocks pclk]

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------

set apb_input_delay     [expr {0.30 * $apb_period}]
set apb_output_delay    [expr {0.30 * $apb_period}]
set config_output_delay [expr {0.30 * $apb_period}]
set core_output_delay   [expr {0.20 * $ref_period}]
set port_load           0.020

set apb_inputs     [get_ports {presetn psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs    [get_ports {prdata[*] pready pslverr}]
set config_outputs [get_ports {core_en div_n[*] post_sel[*]}]
set core_outputs   [get_ports {dac_code[*] div_rst int_preset pump_en lock out_en}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load $port_load [all_outputs]

set_input_delay  -clock pclk    -max $apb_input_delay     $apb_inputs
set_input_delay  -clock pclk    -min 0.0                  $apb_inputs
set_output_delay -clock pclk    -max $apb_output_delay    $apb_outputs
set_output_delay -clock pclk    -min 0.0                  $apb_outputs
set_output_delay -clock pclk    -max $config_output_delay $config_outputs
set_output_delay -clock pclk    -min 0.0                  $config_outputs
set_output_delay -clock ref_clk -max $core_output_delay   $core_outputs
set_output_delay -clock ref_clk -min 0.0                  $core_outputs

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# Every crossing ends on the first stage of a synchroniser, or on a register
# whose data is held while a toggle crosses beside it (BAND, COUNT, VCOUNT).
# Half the fastest period bounds each one, so that the Gray buses (request,
# acknowledge and div_clk edge count) never have two bits in flight.
set crossing_delay [expr {0.5 * $div_period}]

proc bound_crossing {bound from_clock endpoints} {
    set_max_delay $bound -ignore_clock_latency \
        -from [get_clocks $from_clock] -to $endpoints
    set_false_path -hold -from [get_clocks $from_clock] -to $endpoints
}

bound_crossing $crossing_delay pclk    [get_pins {request_meta*/D enable_chain[0]*/D}]
bound_crossing $crossing_delay div_clk [get_pins {fall_sample*/D rise_sample*/D}]
bound_crossing $crossing_delay ref_clk [get_pins {seen_meta*/D}]
bound_crossing $crossing_delay ref_clk [get_pins {ack_meta*/D lock_chain[0]*/D done_chain[0]*/D fail_chain[0]*/D}]
bound_crossing $crossing_delay ref_clk [get_pins {report_chain[0]*/D verify_chain[0]*/D}]
bound_crossing $crossing_delay div_clk [get_pins {lost_chain[0]*/D}]
bound_crossing $crossing_delay ref_clk [get_pins {band_reg*/D count_reg*/D verify_reg*/D}]

# busy from pclk forces lock and out_en low at once after a write. A bound to
# a port counts the port's output delay, so that delay is added to it.
set_max_delay [expr {$crossing_delay + $core_output_delay}] -ignore_clock_latency \
    -from [get_clocks pclk] -to [get_ports {lock out_en}]
set_false_path -hold -from [get_clocks pclk] -to [get_ports {lock out_en}]

# wide is clocked in the detector as each pulse ends, a few ns after the
# reference edge, so it can change at the ref_clk edge that samples it.
set_input_delay -clock ref_clk 0.0 [get_ports wide]
bound_crossing $crossing_delay ref_clk [get_pins {wide_chain[0]*/D}]

# ------------------------------------------------------------------------------
# Asynchronous resets
# ------------------------------------------------------------------------------

# The two ref_clk reset chains assert at once and release through their own
# two stages, so neither their reset pins nor the paths through them are timed.
set reset_chain_pins [get_pins {ref_reset_chain*/RESET_B ref_por_chain*/RESET_B}]
set_false_path -to      $reset_chain_pins
set_false_path -through $reset_chain_pins

# presetn releases the div_clk registers while the ring is stopped, because the
# same reset clears CTRL.enable and so core_en.
set_false_path -from [get_ports presetn] -to [get_clocks div_clk]

# seen_clear clears the reference flag asynchronously. A clear released near a
# ref_clk edge leaves the flag set or clear, and either is read right through
# seen_meta (an edge missed now is seen at the next read).
set_false_path -from [get_clocks div_clk] -to [get_pins {ref_seen*/RESET_B}]
