# Which load OpenSTA looks a driver's table up at: ebufn_2 drives an output
# port with set_load 1 fF, and report_dcalc prints the load it used.
# Run from the project root:
#   sta -no_splash -exit doc/runs/driver_load.tcl
# The kit's tt_025C_1v80 Liberty is read for this probe only; no value of it
# goes into any library of ours.
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_liberty $lib
set netlist [file join [file dirname [info script]] driver_load.v]
read_verilog $netlist
link_design driver_load
set_load 0.001 [get_ports z]
set_input_transition 0.1 [get_ports a]
report_net -digits 5 z
report_dcalc -from u/A -to u/Z -digits 5
