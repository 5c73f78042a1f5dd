// Model linearity sweep
`timescale 1ns / 1ps

module linearity_tb;

  `include "harness.svh"

  int         file, steps, coarse_code, fine_code;
  real        full_scale;
  string      output_name;

  turia_model #(.PARAMS(`MODEL_PARAMS), .NOISE(1'b0)) dut (.*);

  initial begin
    if (!$value$plusargs("coarse=%d", coarse_code) || !$value$plusargs("fine=%d", fine_code)
        || !$value$plusargs("full_scale=%g", full_scale) || !$value$plusargs("steps=%d", steps)
        || !$value$plusargs("output=%s", output_name))
      $fatal(1, "linearity_tb: needs +coarse, +fine, +full_scale, +steps and +output");
    wake_at(coarse_code, fine_code);

    // step the input and settle at each point
    file = $fopen(output_name, "w");
    if (file == 0) $fatal(1, "linearity_tb: cannot write %s", output_name);
    $fwrite(file, "iin v(outp,outn)\n");
    for (int step = 0; step <= steps; step++) begin
      iin = full_scale * step / steps;
      #50000;
      $fwrite(file, "%.12e %.12e\n", iin, outp - outn);
    end
    $fclose(file);
    $display("linearity_tb: coarse %0d fine %0d, %0d steps to %g A written to %s", coarse_code, fine_code,
             steps, full_scale, output_name);
    $finish;
  end

endmodule
