yosys read_verilog $::env(DESIGN)
yosys synth -flatten -top $::env(TOP)
yosys abc -liberty $::env(LIBERTY)
yosys opt_clean
yosys tee -q -o $::env(CELLS) stat -json
yosys write_verilog -noattr -noexpr $::env(NETLIST)
