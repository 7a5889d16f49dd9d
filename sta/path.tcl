read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)

# PARASITICS OR DELAYS
if {$::env(SDF_IN) ne ""} {
    read_sdf $::env(SDF_IN)
} else {
    read_spef $::env(SPEF)
}

# TIES, INPUT RAMP AND END LOAD
foreach {port value} $::env(CASES) {
    set_case_analysis $value [get_ports $port]
}
# OpenSTA still merges the slews of arcs that constants disable into their output's slew, where
# a tied pin's arcs run from a slew of 0; only a disabled timing arc stays out
foreach {instance from to} $::env(DISABLE) {
    set_disable_timing -from $from -to $to [get_cells $instance]
}
set_input_transition $::env(TRANSITION) [get_ports in]
set_load $::env(LOAD) [get_ports out]

# A virtual clock, so that the path from in to out is timed
create_clock -name virtual -period 1000
set_input_delay 0 -clock virtual [get_ports in]
set_output_delay 0 -clock virtual [get_ports out]

report_checks -$::env(FROM_EDGE)_from [get_ports in] -$::env(TO_EDGE)_to [get_ports out] \
    -fields {slew cap input_pins} -digits 8
if {$::env(SDF_OUT) ne ""} {
    write_sdf -digits 8 $::env(SDF_OUT)
}
