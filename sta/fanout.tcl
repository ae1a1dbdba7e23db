# reads
#   LF_LIBERTY   the merged Liberty of one flavour
#   LF_VERILOG   the fan-out netlist; LF_TOP its module
#   LF_INPUT     the driver's input port
#   LF_OUTPUT    the output port of the receiver whose path is reported
#   LF_SLEW_PS   input transition (10-90 %, ps); LF_LOAD_FF  load on every output port (fF)
# prints these lines and no other; the bench refuses any other line, so an OpenSTA warning
# fails it
#   lf_paths max <rise|fall> <count>
#   lf_point max <rise|fall> <pin> <^|v> <arrival ps> <slew ps>
#   lf_done

foreach v {LF_LIBERTY LF_VERILOG LF_TOP LF_INPUT LF_OUTPUT LF_SLEW_PS LF_LOAD_FF} {
  if {![info exists ::env($v)]} {
    error "fanout.tcl: environment variable $v is not set"
  }
}

read_liberty $::env(LF_LIBERTY)
read_verilog $::env(LF_VERILOG)
link_design $::env(LF_TOP)
set_cmd_units -time ps -capacitance fF

set in [get_ports $::env(LF_INPUT)]
set out [get_ports $::env(LF_OUTPUT)]
set_input_transition $::env(LF_SLEW_PS) $in
set_load $::env(LF_LOAD_FF) [all_outputs]

source [file join [file dirname [info script]] paths.tcl]
lf_print_paths $in $out {max}
puts "lf_done"
