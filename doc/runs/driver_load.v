// ebufn_2 driving one output port, for doc/runs/driver_load.tcl.
module driver_load(input a, input te_b, output z);
  sky130_fd_sc_hd__ebufn_2 u (.A(a), .TE_B(te_b), .Z(z));
endmodule
