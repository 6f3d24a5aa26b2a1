foreach name {RESULTS_DIR FIGURES_DIR SDC_PATH SLOW_LIB_FILES FAST_LIB_FILES RCX_SLOW RCX_FAST} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "flow_report: $name is not set"
    }
}
set figures $::env(FIGURES_DIR)

# LIBERTY AND DESIGN
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(RESULTS_DIR)/5_route.odb
read_sdc $::env(SDC_PATH)
set_propagated_clock [get_clocks {clk start}]

# PARASITICS
# Each corner takes the kit's RC rules of its own end, max at slow and min at fast.
foreach corner {slow fast} rules [list $::env(RCX_SLOW) $::env(RCX_FAST)] {
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $rules
    write_spef $figures/tdt_ctrl_$corner.spef
}
foreach corner {slow fast} {
    read_spef -corner $corner $figures/tdt_ctrl_$corner.spef
}

# TIMING
# The SDC carries the 5% derate, early and late.
proc heading {report text} {
    set stream [open $report a]
    puts $stream "### $text"
    close $stream
}

foreach corner {slow fast} {
    set report $figures/sta_$corner.rpt
    file delete $report
    heading $report "corner $corner"

    heading $report constraints
    check_setup -verbose >> $report

    heading $report setup
    report_checks -path_delay max -scenes $corner -group_path_count 1 -digits 3 >> $report

    heading $report hold
    report_checks -path_delay min -scenes $corner -group_path_count 1 -digits 3 >> $report

    heading $report electrical
    report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -min_period \
        -violators -scenes $corner -digits 3 >> $report
}

# ROUTING AND PLACEMENT
set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} { continue }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} { continue }
    if {[$net getWire] eq "NULL"} {
        puts "unrouted net [$net getName]"
        incr unrouted
    }
}
puts "\[flow_report\] unrouted nets: $unrouted"

check_antennas -report_file $figures/antennas.rpt

# check_placement returns nothing and raises an error when the placement is illegal.
set placement_failures 0
if {[catch {check_placement -verbose} message]} {
    puts "check_placement: $message"
    set placement_failures 1
}
puts "\[flow_report\] placement failures: $placement_failures"
