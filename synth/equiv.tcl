yosys read_verilog $::env(DESIGN)
yosys hierarchy -check -top $::env(TOP)
yosys proc
yosys rename $::env(TOP) gold
yosys read_liberty -ignore_miss_func $::env(LIBERTY)
yosys read_verilog $::env(NETLIST)
yosys rename $::env(TOP) gate
yosys flatten gate
yosys equiv_make gold gate equiv
yosys hierarchy -top equiv
yosys equiv_simple
yosys equiv_status -assert
