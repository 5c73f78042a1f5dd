module tiny(clk, q);
  input clk;
  wire clk;
  output q;
  wire q;
  sky130_fd_sc_hd__inv_99 g1 (
    .A(clk),
    .Y(q)
  );
endmodule
