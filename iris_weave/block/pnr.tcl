# Place and route the tile beside sky130_fd_sc_hd (driven by iris_weave.block.flow).
# Environment: TLEF KIT_LEF LIB_LEFS KIT_LIB LIBS VERILOG TOP OUT UTIL TRACKS
#              THREADS (OpenROAD threads: the processes the run may start, at most 2)
#              TAPPED (masters with their own well taps, placed FIRM at the core's left edge)
#              PDN_WORKAROUND (1: remove the double rows around pdngen)
#              STOP_AFTER_PDN (1: write the DEF after pdngen and stop; used by the tests)
set out $::env(OUT)
set_thread_count $::env(THREADS)
read_lef $::env(TLEF)
read_lef $::env(KIT_LEF)
foreach l $::env(LIB_LEFS) { read_lef $l }
read_liberty $::env(KIT_LIB)
foreach l $::env(LIBS) { read_liberty $l }
read_verilog $::env(VERILOG)
link_design $::env(TOP)

initialize_floorplan -utilization $::env(UTIL) -aspect_ratio 1 -core_space 2.0 \
    -site unithd -additional_sites iris_weave_dbl
source $::env(TRACKS)
# pins long enough that a pin with a via stack on it keeps its layer's
# minimum area (m3.6: 0.24 um2 on a 0.3 um met3 pin)
set_pin_length -hor_length 1.0 -ver_length 1.0
place_pins -hor_layers met3 -ver_layers met2 -min_distance 2
tapcell -distance 14 -tapcell_master sky130_fd_sc_hd__tapvpwrvgnd_1

# ---------------------------------------------------------------- power
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND

# pdngen draws follow-pin rails for every row, the double rows included: a
# 5.44 um row with VGND at its bottom gets VPWR at its top, where the hd row
# boundary needs VGND (TOOLCHAIN-NOTES). The double rows are removed before
# pdngen and recreated after, exactly as they were.
set block [ord::get_db_block]
set saved {}
if {$::env(PDN_WORKAROUND)} {
    foreach row [$block getRows] {
        set site [$row getSite]
        if {[$site getName] eq "iris_weave_dbl"} {
            set o [$row getOrigin]
            lappend saved [list [$row getName] $site [lindex $o 0] [lindex $o 1] \
                [$row getOrient] [$row getDirection] [$row getSiteCount] [$row getSpacing]]
            odb::dbRow_destroy $row
        }
    }
    puts "pdn: removed [llength $saved] double rows before pdngen"
}
define_pdn_grid -name grid -pins {met4}
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
# met4 straps 12 um apart, centred in the core: a strap that falls on the
# core's edge ends the rails' via stacks in met3 pieces below m3.6's area
set core_rect [$block getCoreArea]
set core_w [expr {([$core_rect xMax] - [$core_rect xMin]) / double([$block getDbUnitsPerMicron])}]
set n_straps [expr {int(floor(($core_w - 1.6) / 12.0)) + 1}]
set strap_offset [format %.2f [expr {($core_w - ($n_straps - 1) * 12.0) / 2.0}]]
puts "pdn: $n_straps met4 straps, offset $strap_offset um in a core $core_w um wide"
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 12.0 -offset $strap_offset -extend_to_boundary
add_pdn_connect -grid grid -layers {met1 met4}
pdngen
foreach r $saved {
    lassign $r name site x y orient dir n spacing
    odb::dbRow_create $block $name $site $x $y $orient $dir $n $spacing
}
if {[llength $saved]} { puts "pdn: recreated [llength $saved] double rows" }
if {[info exists ::env(STOP_AFTER_PDN)] && $::env(STOP_AFTER_PDN)} {
    write_def $out/pdn.def
    foreach net {VPWR VGND} {
        if {[catch {check_power_grid -net $net} err]} { puts "PGCHECK $net FAIL $err" } else { puts "PGCHECK $net PASS" }
    }
    exit
}

# ---------------------------------------------------------------- tapped cells
# A cell with its own well taps (TAPPED: its masters) is wider than the gap
# between the kit's staggered taps, so the placer cannot put it between them.
# Each such instance is placed FIRM at the left edge of the core, one per
# double row from the bottom, and the kit taps it covers are removed: its own
# tap columns bias the wells there (the block's Magic DRC, latch-up rules
# included, checks the result).
if {[info exists ::env(TAPPED)] && $::env(TAPPED) ne ""} {
    set dbl {}
    foreach row [$block getRows] {
        if {[[$row getSite] getName] eq "iris_weave_dbl"} {
            lappend dbl [list [lindex [$row getOrigin] 1] [lindex [$row getOrigin] 0] [$row getOrient]]
        }
    }
    set dbl [lsort -integer -index 0 $dbl]
    set k 0
    foreach inst [$block getInsts] {
        if {[lsearch -exact $::env(TAPPED) [[$inst getMaster] getName]] < 0} { continue }
        if {$k >= [llength $dbl]} { error "tapped cells: more instances than double rows" }
        lassign [lindex $dbl $k] y x orient
        # every other double row: a bank's rows must not touch the next bank's
        incr k 2
        $inst setOrient $orient
        $inst setLocation $x $y
        $inst setPlacementStatus FIRM
        set bb [$inst getBBox]
        foreach t [$block getInsts] {
            if {[[$t getMaster] getName] ne "sky130_fd_sc_hd__tapvpwrvgnd_1"} { continue }
            set tb [$t getBBox]
            if {[$tb xMin] < [$bb xMax] && [$tb xMax] > [$bb xMin]
                && [$tb yMin] < [$bb yMax] && [$tb yMax] > [$bb yMin]} {
                odb::dbInst_destroy $t
            }
        }
        puts "tapped: [$inst getName] at ([expr {$x / 1000.0}], [expr {$y / 1000.0}]) $orient"
    }
}

# ---------------------------------------------------------------- place
global_placement -density 0.6
detailed_placement
check_placement -verbose
filler_placement {sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_8}
check_placement -verbose

# ---------------------------------------------------------------- route
set_routing_layers -signal met1-met4
global_route
detailed_route -output_drc $out/route_drc.rpt -verbose 0
check_antennas -report_file $out/antenna.rpt
write_db $out/tile.odb
write_def $out/tile.def
write_verilog $out/tile_routed.v
write_verilog -include_pwr_gnd $out/tile_routed_pg.v

foreach net {VPWR VGND} {
    if {[catch {check_power_grid -net $net} err]} {
        puts "PGCHECK $net FAIL $err"
        exit 1
    }
    puts "PGCHECK $net PASS"
}

# ---------------------------------------------------------------- parasitics
# one SPEF per RC corner the timing spec pairs with a process corner
foreach rc $::env(RC_CORNERS) {
    define_process_corner -ext_model_index 0 $rc
    extract_parasitics -ext_model_file $::env(RCX_DIR)/rules.openrcx.sky130A.$rc.calibre
    write_spef $out/tile.$rc.spef
}

report_design_area
puts "DONE"
