# Magic on the merged tile GDS: full DRC (hierarchy kept, no flattening), then
# extraction for LVS. Environment: GDS TOP OUT (folder; results tile.drc.txt, TOP.spice)
set gds $::env(GDS)
set top $::env(TOP)
set out $::env(OUT)
cd $out
gds read $gds
load $top
select top cell
drc style drc(full)
drc check
drc catchup
set n [drc list count total]
set f [open $out/$top.drc.txt w]
puts $f "COUNT $n"
foreach {why boxes} [drc listall why] {
    puts $f "ERR [llength $boxes]\t$why"
}
close $f
puts "DRC_COUNT $n"
extract all
ext2spice lvs
set r [catch {ext2spice -o $out/$top.spice} msg]
puts "EXT2SPICE $r $msg"
puts "MAGIC_DONE"
quit -noprompt
