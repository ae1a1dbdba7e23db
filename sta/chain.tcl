# reads
#   LF_LIBERTY   the merged Liberty of one flavour
#   LF_VERILOG   the chain's netlist; LF_TOP its module
#   LF_INPUT     the chain's input port; LF_OUTPUT its output port
#   LF_SLEW_PS   input transition (10-90 %, ps); LF_LOAD_FF  load on the output (fF)
#   LF_CASE      side input ports and their values: {port value port value ...}
#   LF_SDF_MODE  write: time the chain, then write its delays as SDF to LF_SDF;
#                read: read LF_SDF (written by a run in write mode) before timing the chain
#   LF_SDF       the SDF file
# prints these lines and no other; the bench refuses any other line, so an OpenSTA warning
# fails it
#   lf_paths <max|min> <rise|fall> <count>
#   lf_point <max|min> <rise|fall> <pin> <^|v> <arrival ps> <slew ps>
#   lf_annotated <arcs> <annotated> <not annotated>   (read mode, before the paths)
#   lf_done

foreach v {LF_LIBERTY LF_VERILOG LF_TOP LF_INPUT LF_OUTPUT LF_SLEW_PS LF_LOAD_FF LF_CASE LF_SDF_MODE LF_SDF} {
  if {![info exists ::env($v)]} {
    error "chain.tcl: environment variable $v is not set"
  }
}
set sdf_mode $::env(LF_SDF_MODE)
if {$sdf_mode ne "write" && $sdf_mode ne "read"} {
  error "chain.tcl: LF_SDF_MODE is '$sdf_mode', not write or read"
}

read_liberty $::env(LF_LIBERTY)
read_verilog $::env(LF_VERILOG)
link_design $::env(LF_TOP)
set_cmd_units -time ps -capacitance fF

set in [get_ports $::env(LF_INPUT)]
set out [get_ports $::env(LF_OUTPUT)]
set_input_transition $::env(LF_SLEW_PS) $in
set_load $::env(LF_LOAD_FF) $out
foreach {port value} $::env(LF_CASE) {
  set_case_analysis $value [get_ports $port]
}
# OpenSTA 3.1.0 merges into a cell's output the slew of every arc that the constants disable, so
# each such edge is disabled as well: the arcs of a tied pin (fixed upstream in OpenSTA pull
# request 401) and the arcs whose when the ties make false, which on a min path would give the
# output the slew of the fastest state.
foreach edge [concat {*}[get_timing_edges -of_objects [get_cells *]]] {
  if {[$edge is_disabled_constant]} {
    set_disable_timing $edge
  }
}

if {$sdf_mode eq "read"} {
  read_sdf $::env(LF_SDF)
  # the last line of the summary holds the totals: arcs, annotated, not annotated
  with_output_to_variable summary { report_annotated_delay }
  set totals {}
  foreach line [split $summary "\n"] {
    if {[regexp {^\s*(\d+)\s+(\d+)\s+(\d+)\s*$} $line -> all done missing]} {
      set totals "$all $done $missing"
    }
  }
  if {$totals eq {}} {
    error "chain.tcl: no totals in report_annotated_delay:\n$summary"
  }
  puts "lf_annotated $totals"
}

source [file join [file dirname [info script]] paths.tcl]
lf_print_paths $in $out {max min}
if {$sdf_mode eq "write"} {
  write_sdf -digits 6 -no_timestamp -no_version $::env(LF_SDF)
}
puts "lf_done"
