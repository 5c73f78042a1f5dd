module tiny(clk, q);
  input clk;
  wire clk;
  output q;
  wire q;
  sky130_fd_sc_hd__inv_1 g1 (
    .A(clk),
    .Z(q)
  );
endmodule
