# netgen LVS: extracted tile (Magic) against the routed Verilog netlist with
# power pins, its cells from the kit spice and the library CDL.
# Environment: LAYOUT (spice) VERILOG TOP SCHEM_SPICE (list) SETUP REPORT
set lay [readnet spice $::env(LAYOUT)]
set sch [readnet spice [lindex $::env(SCHEM_SPICE) 0]]
foreach s [lrange $::env(SCHEM_SPICE) 1 end] { readnet spice $s $sch }
readnet verilog $::env(VERILOG) $sch
lvs "$lay $::env(TOP)" "$sch $::env(TOP)" $::env(SETUP) $::env(REPORT) -json
