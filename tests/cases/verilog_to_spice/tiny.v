/* Small gate netlist in the form Yosys writes */

module tiny(clk, rst_n, d, q);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input [1:0] d;
  wire [1:0] d;
  output q;
  wire q;
  wire n1;
  wire q_int;
  wire hi;
  sky130_fd_sc_hd__nand2_1 g1 (
    .B(d[1]),
    .A(d[0]),
    .Y(n1)
  );
  sky130_fd_sc_hd__dfrtp_1 f1 (
    .RESET_B(rst_n),
    .Q(q_int),
    .D(n1),
    .CLK(clk)
  );
  sky130_fd_sc_hd__dfrtp_1 f2 (
    .RESET_B(rst_n),
    .Q(),
    .D(hi),
    .CLK(clk)
  );
  sky130_fd_sc_hd__conb_1 tie (
    .HI(hi)
  );
  assign q = q_int;
endmodule
