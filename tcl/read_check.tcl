# Read Liberty files (and optionally a netlist and SDF) and report what OpenSTA makes of them.
# Inputs come from the environment, because `sta -exit script` takes no script arguments:
#   HILO_LIBERTY            Liberty files, separated by blanks (required)
#   HILO_VERILOG, HILO_TOP  structural netlist and its top module (optional, together)
#   HILO_SDF                SDF to annotate after linking (optional)
#   HILO_INPUT_TRANSITION   ns, on every primary input (default 0.05)
#   HILO_OUTPUT_LOAD        pF, on every primary output (default 0.01)
# With a netlist, one line per timing edge:  HILO_EDGE <from pin> <to pin> <sense> <rise ns> <fall ns>
# (edge delays are the annotated ones when an SDF was read, else OpenSTA's own Liberty lookup).

proc env_or {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
  return $default
}

foreach liberty $::env(HILO_LIBERTY) {
  read_liberty $liberty
}

set verilog [env_or HILO_VERILOG ""]
if {$verilog ne ""} {
  read_verilog $verilog
  link_design $::env(HILO_TOP)
  # Command units fixed here so the environment values mean the same whatever the library's units.
  set_cmd_units -time ns -capacitance pF
  set_input_transition [env_or HILO_INPUT_TRANSITION 0.05] [all_inputs]
  set_load [env_or HILO_OUTPUT_LOAD 0.01] [all_outputs]

  set sdf [env_or HILO_SDF ""]
  if {$sdf ne ""} {
    read_sdf $sdf
    report_annotated_delay
  }
  foreach inst [get_cells *] {
    # get_timing_edges gives one list per arc set; flatten so each element is one edge.
    foreach edge [concat {*}[get_timing_edges -of_objects $inst]] {
      puts [format "HILO_EDGE %s %s %s %s %s" \
        [get_full_name [get_property $edge from_pin]] [get_full_name [get_property $edge to_pin]] \
        [get_property $edge sense] [get_property $edge delay_max_rise] [get_property $edge delay_max_fall]]
    }
  }
  report_checks -unconstrained -digits 4
}
