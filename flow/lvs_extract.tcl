# flow/lvs_extract.tcl: the routed db_ctrl's GDS extracted for LVS by Magic on the kit's sky130A tech.
# Run by flow/lvs.py in its work folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/lvs_extract.tcl
# with DB_GDS (the flow's 6_final.gds, which holds the standard cells' own GDS: the flow merges them)
# and DB_TOP in the environment. Writes DB_TOP.spice: the top cell and one subcircuit a standard cell,
# each extracted from its drawn devices (no black boxes: netgen then compares every cell's
# transistors with the kit's SPICE of the library as well as the top cell's wiring). Connectivity
# only: no parasitic capacitance or resistance. Prints "extracted = TOP" last; any Tcl error ends
# Magic without that line, which flow/lvs.py reads as a failure.
foreach v {DB_GDS DB_TOP} {
  if {![info exists ::env($v)] || $::env($v) eq ""} { puts "lvs_extract: $v is not set"; quit -noprompt }
}
if {![file exists $::env(DB_GDS)]} { puts "lvs_extract: no file $::env(DB_GDS)"; quit -noprompt }
if {[catch {
  crashbackups stop
  drc off
  # the GDS is read as it is; its cells are not written back
  gds readonly true
  gds read $::env(DB_GDS)
  if {[lsearch [cellname list allcells] $::env(DB_TOP)] < 0} { error "no cell $::env(DB_TOP) in the GDS" }
  load $::env(DB_TOP)
  select top cell
  # connectivity alone: no capacitance, resistance or adjustment
  extract no all
  extract all
  ext2spice lvs
  ext2spice -o $::env(DB_TOP).spice
} message]} {
  puts "lvs_extract: error: $message"
  quit -noprompt
}
puts "extracted = $::env(DB_TOP)"
quit -noprompt
