# Static timing of the routed tile: tt and ss, setup and hold, each corner with
# the parasitics of the RC corner the timing spec pairs it with (iris_weave/block/
# timing.json: tt nominal, ss maximum RC), and the SDC, derates and limits
# written from that spec. Environment: ODB SDC SPEF_TT SPEF_SS KIT_LIB_TT
# LIBS_TT KIT_LIB_SS LIBS_SS
read_db $::env(ODB)
define_corners tt ss
read_liberty -corner tt $::env(KIT_LIB_TT)
foreach l $::env(LIBS_TT) { read_liberty -corner tt $l }
read_liberty -corner ss $::env(KIT_LIB_SS)
foreach l $::env(LIBS_SS) { read_liberty -corner ss $l }
read_spef -corner tt $::env(SPEF_TT)
read_spef -corner ss $::env(SPEF_SS)
source $::env(SDC)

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
puts "LIMITS"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "UNCONSTRAINED"
check_setup -verbose -unconstrained_endpoints
report_tns
report_wns
