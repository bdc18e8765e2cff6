# usage: sta -exit -no_init -no_splash ring.tcl with LIBERTY, RING_DIR, RINGS, SDF_DIR and ITERATIONS
# in the environment

# POCV mode is never set here, because OpenSTA 3.1.0 crashed when it was set after a report
read_liberty $::env(LIBERTY)

proc traverse {ring edge} {
  set paths [find_timing_paths -from [get_ports start] -${edge}_to [get_ports n0]]
  if {[llength $paths] != 1} {
    puts "ring: $ring has no path to a $edge at n0"
    exit 1
  }
  set last [lindex [get_property [lindex $paths 0] points] end]
  return [list [get_property $last arrival] [get_property [get_property $last pin] slew_max_$edge]]
}

foreach ring $::env(RINGS) {
  read_verilog [file join $::env(RING_DIR) $ring.v]
  link_design $ring
  read_spef [file join $::env(RING_DIR) $ring.spef]
  foreach net [get_nets n*] {
    puts [format "%s wire %s %.6e" $ring [get_full_name $net] [$net wire_capacitance [sta::cmd_scene] max]]
  }

  # SIDE INPUTS
  # The arcs from the tied pins are disabled too, because OpenSTA 3.1.0 still takes their slew at
  # the output when case analysis holds the pin.
  foreach {port level} {tie_high 1 tie_low 0} {
    set tie [get_ports -quiet $port]
    if {$tie eq ""} {
      continue
    }
    set_case_analysis $level $tie
    foreach pin [get_pins -of_objects [get_nets $port]] {
      set cell [get_cells -of_objects $pin]
      set output [get_pins -of_objects $cell -filter "direction==output"]
      set_disable_timing -from [get_property $pin lib_pin_name] -to [get_property $output lib_pin_name] $cell
    }
  }

  create_clock -name virtual_clock -period 1000
  set_input_delay 0 -clock virtual_clock [get_ports start]
  set_output_delay 0 -clock virtual_clock [get_ports n0]

  # SLEW AT THE OPEN NET
  # Each pass times both traversals with the slews that the pass before made at n0.
  array set slew {rise 0 fall 0}
  for {set k 1} {$k <= $::env(ITERATIONS)} {incr k} {
    foreach edge {rise fall} {
      set_input_transition -$edge $slew($edge) [get_ports start]
    }
    foreach edge {rise fall} {
      lassign [traverse $ring $edge] arrival($edge) made($edge)
    }
    puts [format "%s pass %d %s %s %s %s %s %s" $ring $k $slew(rise) $slew(fall) \
            $arrival(rise) $arrival(fall) $made(rise) $made(fall)]
    array set slew [array get made]
  }

  # SDF
  # The input slews of the last pass stay set, so the SDF holds the delays of that pass.
  set sdf [file join $::env(SDF_DIR) $ring.sdf]
  write_sdf -digits 6 -no_timestamp $sdf
  read_sdf $sdf
  foreach edge {rise fall} {
    lassign [traverse $ring $edge] arrival($edge) made($edge)
  }
  puts [format "%s sdf %s %s" $ring $arrival(rise) $arrival(fall)]
}
