module tiny(clk, q);
  input clk;
  wire clk;
  output q;
  wire q;
  sky130_fd_sc_hd__nand2_1 g1 (
    .A(clk),
    .B(1'h1),
    .Y(q)
  );
endmodule
