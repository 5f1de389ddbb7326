# Static timing of the routed tile: tt and ss, setup and hold, with the
# parasitics OpenRCX extracted (tile.spef). Environment: TLEF KIT_LEF LIB_LEFS
# ODB SPEF KIT_LIB_TT LIBS_TT KIT_LIB_SS LIBS_SS PERIOD OUT
read_db $::env(ODB)
define_corners tt ss
read_liberty -corner tt $::env(KIT_LIB_TT)
foreach l $::env(LIBS_TT) { read_liberty -corner tt $l }
read_liberty -corner ss $::env(KIT_LIB_SS)
foreach l $::env(LIBS_SS) { read_liberty -corner ss $l }
read_spef -corner tt $::env(SPEF)
read_spef -corner ss $::env(SPEF)

set period $::env(PERIOD)
create_clock -name clk -period $period [get_ports clk]
# the configuration write strobe is a clock of its own (same period, same
# edges): the latches' setup and hold to GATE are checked against it, and the
# paths from the latches to the flops are timed across (no false paths)
create_clock -name cfg_we -period $period [get_ports cfg_we]
set_propagated_clock [all_clocks]
set inputs [delete_from_list [all_inputs] [get_ports {clk cfg_we}]]
set_input_delay [expr 0.2 * $period] -clock clk [get_ports {a b}]
set_input_delay [expr 0.2 * $period] -clock cfg_we [get_ports cfg_d*]
set_output_delay [expr 0.2 * $period] -clock clk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]

foreach c {tt ss} {
    foreach {kind flag} {setup max hold min} {
        # one worst path per path group (clk: the flops; cfg_we: the latches,
        # whose setup slack reads 0 while they borrow time)
        set p [find_timing_paths -corner $c -path_delay $flag -group_path_count 1]
        if {[llength $p] == 0} { puts "SLACK $c $kind none" }
        foreach path $p {
            puts "SLACK $c $kind [format %.4f [get_property $path slack]] [get_full_name [get_property $path startpoint]] [get_full_name [get_property $path endpoint]] [get_name [get_property $path endpoint_clock]]"
        }
        report_checks -corner $c -path_delay $flag -format full_clock_expanded -fields {slew cap} -digits 3
    }
}
# pass gates (bidirectional pins) have no timing arcs in the Liberty: a path
# ends at the pass gate's track pin and what follows it (to q) is unconstrained.
# The arrival at each bidirectional pin is printed so the report can state it.
foreach c {tt ss} {
    foreach pin [get_pins -hierarchical *] {
        if {[get_property $pin direction] ne "bidirect"} { continue }
        set p [find_timing_paths -corner $c -path_delay max -through $pin -unconstrained -group_path_count 1]
        foreach path $p {
            if {[get_full_name [get_property $path endpoint]] ne [get_full_name $pin]} { continue }
            puts "ARRIVAL $c [get_full_name $pin] [format %.4f [get_property [lindex [get_property $path points] end] arrival]] [get_full_name [get_property $path startpoint]]"
        }
    }
}
report_check_types -max_slew -max_capacitance -violators
puts "UNCONSTRAINED"
check_setup -verbose -unconstrained_endpoints
report_tns
report_wns
