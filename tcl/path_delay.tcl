# hilo-corner whole-path check: time one combinational path with OpenSTA.
# Run as: sta -no_init -exit tcl/path_delay.tcl, with these environment variables:
#   HILO_LIB         merged Liberty file
#   HILO_VERILOG     structural netlist
#   HILO_TOP         top module
#   HILO_FROM        driven input port
#   HILO_TO          output port
#   HILO_TIED_HIGH   input ports held at 1 (space separated, may be empty)
#   HILO_SLEW        input transition, library time units
#   HILO_LOAD        output load, library capacitance units
read_liberty $::env(HILO_LIB)
read_verilog $::env(HILO_VERILOG)
link_design $::env(HILO_TOP)
set from_port [get_ports $::env(HILO_FROM)]
set to_port [get_ports $::env(HILO_TO)]
set_input_transition $::env(HILO_SLEW) [all_inputs]
set_load $::env(HILO_LOAD) $to_port
foreach port $::env(HILO_TIED_HIGH) {
  set_case_analysis 1 [get_ports $port]
}
# No clock is defined, so every path is unconstrained: -unconstrained reports it anyway.
foreach edge {rise fall} {
  puts "HILO_PATH $edge"
  report_checks -${edge}_from $from_port -to $to_port -unconstrained -path_delay max \
    -fields {slew cap} -digits 4
}
