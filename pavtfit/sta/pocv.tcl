# arrival at TO through one arc under POCV, earliest and latest, at quantile 0 and each of QUANTILES
# usage: sta -exit -no_init -no_splash pocv.tcl with LIBERTY, NETLIST, FROM, TO, SLEW_NS, LOAD_PF,
# QUANTILES and CASE (port and level pairs, maybe empty) in the environment

# set_pocv_mode after a report crashed OpenSTA 3.1.0 (exit 139), so the mode is set before anything is read
sta::set_pocv_mode normal
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design top

set from [get_ports $::env(FROM)]
set to [get_ports $::env(TO)]
create_clock -name virtual_clock -period 100
set_input_delay 0 -clock virtual_clock [all_inputs]
set_output_delay 0 -clock virtual_clock [all_outputs]
set_input_transition $::env(SLEW_NS) [all_inputs]
set_load $::env(LOAD_PF) $to

# SIDE INPUTS
# OpenSTA times the when arc whose condition holds under case analysis, and the default arc without it.
foreach {port level} $::env(CASE) {
  set held [get_ports -quiet $port]
  if {$held eq ""} {
    puts "pocv: no port $port to hold at $level"
    exit 1
  }
  set_case_analysis $level $held
}

# MEAN
# The arrival property of a path point is the mean under POCV, whatever the quantile.
foreach kind {min max} {
  foreach edge {rise fall} {
    set paths [find_timing_paths -from $from -path_delay $kind -${edge}_to $to]
    if {[llength $paths] != 1} {
      puts "pocv: no $kind path to a $edge at $::env(TO)"
      exit 1
    }
    set last [lindex [get_property [lindex $paths 0] points] end]
    puts [format "mean %s %s %.6f" $kind $edge [get_property $last arrival]]
  }
}

# ARRIVAL AT EACH QUANTILE
# The text report prints the mean plus (max) or less (min) the quantile times sigma, while
# -format json prints the mean only. Each edge is asked for apart, because without -rise_to or
# -fall_to the report gives one edge, which need not be the one of larger sigma.
foreach quantile $::env(QUANTILES) {
  sta::set_pocv_quantile $quantile
  foreach kind {min max} {
    foreach edge {rise fall} {
      # with_output_to_variable runs its body in its own scope and swallows the error, so the report is
      # redirected here
      sta::redirect_string_begin
      set failed [catch {report_checks -from $from -path_delay $kind -${edge}_to $to -format full \
                           -digits 6} message]
      set text [sta::redirect_string_end]
      if {$failed} {
        puts "pocv: report_checks failed, $message"
        exit 1
      }
      if {![regexp {\n *(-?[0-9]+\.[0-9]+) +data arrival time} $text -> arrival]} {
        puts "pocv: no arrival of the $kind path to a $edge at $::env(TO) at quantile $quantile"
        exit 1
      }
      puts [format "arrival %s %s %s %s" $kind $edge [sta::pocv_quantile] $arrival]
    }
  }
}
