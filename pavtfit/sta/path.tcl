# usage: sta -exit -no_init -no_splash path.tcl with LIBERTY, NETLIST, TOP, SPEF, SDF, INPUT, OUTPUT,
# TRANSITION_NS, LOAD_PF, CASE (port and level pairs), WIRES (net names) and QUANTILES in the environment

# POCV mode goes before read_liberty, because setting it after a report crashed OpenSTA 3.1.0
set quantiles $::env(QUANTILES)
if {[llength $quantiles] > 1} {
  sta::set_pocv_mode normal
}
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
read_spef $::env(SPEF)

set input [get_ports $::env(INPUT)]
set output [get_ports $::env(OUTPUT)]
create_clock -name virtual_clock -period 1000
set_input_delay 0 -clock virtual_clock $input
set_output_delay 0 -clock virtual_clock $output
set_input_transition $::env(TRANSITION_NS) $input
set_load -pin_load $::env(LOAD_PF) $output

# SIDE INPUTS
# The arcs from the held pins are disabled too, because OpenSTA 3.1.0 still takes their slew at
# the output when case analysis holds the pin.
foreach {port level} $::env(CASE) {
  set held [get_ports -quiet $port]
  if {$held eq ""} {
    puts "path: no port $port to hold at $level"
    exit 1
  }
  set_case_analysis $level $held
  foreach pin [get_pins -of_objects [get_nets $port]] {
    set cell [get_cells -of_objects $pin]
    set out [get_pins -of_objects $cell -filter "direction==output"]
    set_disable_timing -from [get_property $pin lib_pin_name] -to [get_property $out lib_pin_name] $cell
  }
}

# REPORT
# The text report gives each point at the quantile set, mean plus (max) or less (min) the quantile
# times sigma, where a path point's arrival property would give the mean alone.
proc report {label kind edge} {
  global input output
  sta::redirect_string_begin
  set failed [catch {report_checks -from $input -path_delay $kind -${edge}_to $output -format full \
                       -digits 6 -fields {slew}} message]
  set text [sta::redirect_string_end]
  if {$failed} {
    puts "path: report_checks failed, $message"
    exit 1
  }
  set arrival ""
  foreach line [split $text "\n"] {
    if {[regexp {^ *(-?[0-9.]+) +(-?[0-9.]+) +(-?[0-9.]+) +([v^]) +(\S+) \(} $line -> slew delay time way pin]} {
      puts [format "point %s %s %s %s %s %s %s" $label $kind $edge $pin $slew $delay $time]
    } elseif {[regexp {^ *(-?[0-9.]+) +data arrival time} $line -> arrival]} {
      break
    }
  }
  if {$arrival eq ""} {
    puts "path: no arrival of the $kind path to a $edge at $::env(OUTPUT)"
    exit 1
  }
  puts [format "arrival %s %s %s %s" $label $kind $edge $arrival]
}

foreach quantile $quantiles {
  if {[llength $quantiles] > 1} {
    sta::set_pocv_quantile $quantile
  }
  foreach kind {max min} {
    foreach edge {rise fall} {
      report "q$quantile" $kind $edge
    }
  }
}

# SDF
if {[llength $quantiles] > 1} {
  sta::set_pocv_quantile 0
}
set sdf $::env(SDF)
write_sdf -digits 6 -no_timestamp $sdf
read_sdf $sdf
foreach edge {rise fall} {
  report sdf max $edge
}

# WIRES
# Read last, because asking for the output net's wire capacitance before set_load dropped that
# wire from the last stage's load in OpenSTA 3.1.0.
foreach net $::env(WIRES) {
  puts [format "wire %s %.6e" $net [[get_nets $net] wire_capacitance [sta::cmd_scene] max]]
}
