# reads
#   LF_LIBERTY  the merged Liberty of one flavour
#   LF_VERILOG  the mapped netlist; LF_TOP its module
# prints these lines and no other; the bench refuses any other line, so an OpenSTA warning
# fails it
#   lf_path <startpoint> <endpoint> <arrival ps>
#   lf_paths <count>
#   lf_done

foreach v {LF_LIBERTY LF_VERILOG LF_TOP} {
  if {![info exists ::env($v)]} {
    error "read.tcl: environment variable $v is not set"
  }
}

read_liberty $::env(LF_LIBERTY)
read_verilog $::env(LF_VERILOG)
link_design $::env(LF_TOP)
set_cmd_units -time ps -capacitance fF

set ends [find_timing_paths -unconstrained -path_delay max -group_path_count 1000 -endpoint_path_count 1]
foreach pe $ends {
  set start [get_full_name [get_property $pe startpoint]]
  set end [get_full_name [get_property $pe endpoint]]
  set pts [get_property $pe points]
  set last [lindex $pts end]
  puts "lf_path $start $end [get_property $last arrival]"
}
puts "lf_paths [llength $ends]"
puts "lf_done"
