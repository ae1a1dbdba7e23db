# prints, for each path delay of `delays` (max, min or both) and each input edge, the path from
# `in` to `out`
#   lf_paths <max|min> <rise|fall> <count>
#   lf_point <max|min> <rise|fall> <pin> <^|v> <arrival ps> <slew ps>
# A min path takes the pins' min slews, a max path their max slews.
proc lf_print_paths {in out delays} {
  foreach delay $delays {
    if {$delay ne "max" && $delay ne "min"} {
      error "paths.tcl: path delay '$delay' is not max or min"
    }
    foreach rf {rise fall} {
      set ends [find_timing_paths -unconstrained -path_delay $delay -${rf}_from $in -to $out]
      puts "lf_paths $delay $rf [llength $ends]"
      foreach pe $ends {
        foreach pt [get_property $pe points] {
          set pin [get_property $pt pin]
          set edge [$pt edge]
          if {$edge eq "^"} {
            set slew [get_property $pin slew_${delay}_rise]
          } else {
            set slew [get_property $pin slew_${delay}_fall]
          }
          puts "lf_point $delay $rf [get_full_name $pin] $edge [get_property $pt arrival] $slew"
        }
      }
    }
  }
}
