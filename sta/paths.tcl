# ledger-farad: the path printer that sta/chain.tcl and sta/fanout.tcl share. For each input
# edge it prints the late path from `in` to `out` as the benches read it:
#   lf_paths <rise|fall> <count>
#   lf_point <rise|fall> <pin> <^|v> <arrival ps> <slew ps>
proc lf_print_paths {in out} {
  foreach rf {rise fall} {
    set ends [find_timing_paths -unconstrained -path_delay max -${rf}_from $in -to $out]
    puts "lf_paths $rf [llength $ends]"
    foreach pe $ends {
      foreach pt [get_property $pe points] {
        set pin [get_property $pt pin]
        set edge [$pt edge]
        if {$edge eq "^"} {
          set slew [get_property $pin slew_max_rise]
        } else {
          set slew [get_property $pin slew_max_fall]
        }
        puts "lf_point $rf [get_full_name $pin] $edge [get_property $pt arrival] $slew"
      }
    }
  }
}
