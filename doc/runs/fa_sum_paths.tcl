# Run from the project root after make libs: sta -no_init -no_splash doc/runs/fa_sum_paths.tcl
read_liberty build/kit/lib/sky130_fd_sc_hd__tt_n40C_1v40.lib
read_verilog doc/runs/fa_sum.v
link_design top
set_input_transition 0.0794 [all_inputs]
set_load 0.00699 [get_ports sum]

# A RISING UNDER EACH SIDE STATE
foreach {b cin} {0 0 1 1 0 1 1 0} {
  set_case_analysis $b [get_ports b]
  set_case_analysis $cin [get_ports cin]
  puts "B=$b CIN=$cin"
  report_checks -rise_from [get_ports a] -to [get_ports sum] -format full -digits 4 -unconstrained
}
exit
