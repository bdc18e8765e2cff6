# arrival at y through b1, earliest and latest, for one input slew and load
# usage: sta -exit side_states.tcl with LIBERTY, NETLIST, SLEW_NS and LOAD_PF in the environment
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design top

create_clock -name virtual_clock -period 100
set_input_delay 0 -clock virtual_clock [all_inputs]
set_output_delay 0 -clock virtual_clock [all_outputs]
set_input_transition $::env(SLEW_NS) [all_inputs]
set_load $::env(LOAD_PF) [get_ports y]

foreach kind {min max} {
  foreach edge {rise fall} {
    set paths [find_timing_paths -from [get_ports b1] -path_delay $kind -${edge}_to [get_ports y]]
    if {[llength $paths] != 1} {
      puts "side_states: no $kind path to a $edge at y"
      exit 1
    }
    set last [lindex [get_property [lindex $paths 0] points] end]
    puts [format "arrival %s %s %.6f" $kind $edge [get_property $last arrival]]
  }
}
