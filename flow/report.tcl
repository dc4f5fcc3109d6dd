# ==============================================================================
# report.tcl               Timing and power of the routed calring_ctrl
# ==============================================================================

# One corner a session, so that no clock latency mixes two corners.
set odb    $::env(CALRING_ODB)
set sdc    $::env(CALRING_SDC)
set libs   $::env(CALRING_LIB)
set rules  $::env(CALRING_RCX)
set mode   $::env(CALRING_MODE)

read_db $odb
foreach lib $libs {
    read_liberty $lib
}

set ::clock_tree_built 1
read_sdc $sdc

# ------------------------------------------------------------------------------
# Parasitics
# ------------------------------------------------------------------------------

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

if {$mode eq "timing"} {
    set_timing_derate -early 0.95
    set_timing_derate -late  1.05

    check_setup -verbose
    report_checks -path_delay max -group_path_count 3 -format end
    report_checks -path_delay min -group_path_count 3 -format end
    report_checks -path_delay max -digits 3
    report_checks -path_delay min -digits 3
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
}

# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

# Every clock at 25 MHz: ref_clk, div_clk in lock at N = 32, and pclk run at
# the reference rate.
if {$mode eq "power"} {
    set power_period 40.0
    foreach clock {ref_clk div_clk pclk} {
        create_clock -name $clock -period $power_period [get_ports $clock]
    }
    set_propagated_clock [all_clocks]
    set_power_activity -input -activity 0.1
    report_power -digits 6

    # Cells of type CORE, without fill (CORE_SPACER) and taps (CORE_WELLTAP)
    set logic_cells 0
    foreach instance [[ord::get_db_block] getInsts] {
        if {[[$instance getMaster] getType] eq "CORE"} { incr logic_cells }
    }
    puts "logic cells $logic_cells"
    report_design_area
    set die [[ord::get_db_block] getDieArea]
    puts [format "die %.3f %.3f" [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]]
}
