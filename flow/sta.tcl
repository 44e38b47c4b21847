# flow/sta.tcl: the routed db_ctrl timed at one corner, as sign-off times a block: one Liberty loaded,
# the flow's extracted parasitics, the committed SDC with the clock tree built (propagated clock).
# Run by flow/run.py once for each corner that the flow signs:
#   openroad -no_init -threads 1 -exit flow/sta.tcl
# with DB_CORNER, DB_LIB, DB_ODB, DB_SPEF and DB_SDC in the environment. Prints, for flow/run.py:
#   unannotated_loaded_drivers = N  (drivers of nets with a load that the SPEF does not cover; the
#                                    unannotated ones without a load, CTS's dummy loads' outputs, a
#                                    tie cell's unused output, are listed and not counted)
#   check_setup_ok = 1              (check_setup: every endpoint constrained, every port delayed,
#                                    no unclocked register, no loop; 0 otherwise)
#   setup_slack_ns = X / hold_slack_ns = X      (worst over every path group: data, recovery and
#                                                removal, clock gating, ports)
# Any error stops it with a non-zero exit (-exit leaves openroad on the first Tcl error).
foreach v {DB_CORNER DB_LIB DB_ODB DB_SPEF DB_SDC} {
  if {![info exists ::env($v)] || $::env($v) eq ""} { error "sta.tcl: $v is not set" }
}
foreach v {DB_LIB DB_ODB DB_SPEF DB_SDC} {
  if {![file exists $::env($v)]} { error "sta.tcl: $v: no file $::env($v)" }
}
puts "corner = $::env(DB_CORNER)"
read_liberty $::env(DB_LIB)
read_db $::env(DB_ODB)
set ::clock_tree_built 1
read_sdc $::env(DB_SDC)
read_spef $::env(DB_SPEF)

# cover of the parasitics: every driver of a loaded net annotated
set ann_file [file join [pwd] sta_$::env(DB_CORNER)_annotation.txt]
report_parasitic_annotation -report_unannotated > $ann_file
set fh [open $ann_file]
set ann [read $fh]
close $fh
puts $ann
if {![regexp {Found (\d+) unannotated drivers} $ann -> n_unann]} { error "sta.tcl: no annotation summary" }
set listed 0
set loaded 0
foreach line [split $ann "\n"] {
  if {![string match " *" $line]} { continue }
  incr listed
  set name [string trim $line]
  set pin [get_pins -quiet $name]
  if {[llength $pin] == 0 && [llength [get_ports -quiet $name]] == 1} {
    # an input port: counted as loaded
    incr loaded
    puts "unannotated with a load: $name"
    continue
  }
  if {[llength $pin] != 1} { error "sta.tcl: cannot find the unannotated driver $name" }
  set net [get_nets -quiet -of_objects $pin]
  set sinks 0
  if {$net ne "NULL"} {
    # ("NULL": an output pin with no net at all)
    set sinks [llength [get_pins -of_objects $net -filter "direction == input"]]
    incr sinks [llength [get_ports -quiet -of_objects $net]]
  }
  if {$sinks > 0} { incr loaded; puts "unannotated with a load: $name" }
}
if {$listed != $n_unann} { error "sta.tcl: $n_unann unannotated drivers reported, $listed listed" }
puts "unannotated_loaded_drivers = $loaded"

puts "check_setup_ok = [check_setup -verbose]"

report_checks -path_delay max -group_path_count 1 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 1 -fields {slew cap} -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
