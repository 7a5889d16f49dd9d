// One fa_1 whose A to SUM paths are timed under case analysis of B and CIN
module top (a, b, cin, sum);
  input a, b, cin;
  output sum;
  wire cout;
  sky130_fd_sc_hd__fa_1 u1 (.A(a), .B(b), .CIN(cin), .SUM(sum), .COUT(cout));
endmodule
