define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(INUCAP_SDC)
set_propagated_clock [all_clocks]

# every register and port path must be timed
check_setup -verbose

foreach corner {slow fast} {
    puts "setup_slack_ns $corner [format %.4f [sta::worst_slack -max -corner $corner]]"
    puts "hold_slack_ns $corner [format %.4f [sta::worst_slack -min -corner $corner]]"
    report_checks -path_delay max -corner $corner -format full_clock_expanded
    report_checks -path_delay min -corner $corner -format full_clock_expanded
}

set cells 0
set area 0.0
foreach instance [[ord::get_db_block] getInsts] {
    set master [$instance getMaster]
    if {[$master getType] ne "CORE"} continue
    if {[regexp {__(fill|decap|tapvpwrvgnd)} [$master getName]]} continue
    incr cells
    set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
puts "cells $cells"
puts "area_um2 [format %.1f $area]"
