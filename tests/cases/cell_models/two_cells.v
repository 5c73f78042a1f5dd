/* hand-written gate netlist of two kit cells */
module two_cells(a, b, y);
  input a;
  input b;
  output y;
  wire n;
  sky130_fd_sc_hd__nand2_1 first (.A(a), .B(b), .Y(n));
  sky130_fd_sc_hd__dlymetal6s6s_1 second (.A(n), .X(y));
  sky130_fd_sc_hd__nand2_1 third (.A(n), .B(b), .Y());
endmodule
