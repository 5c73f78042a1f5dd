// Model output noise record
`timescale 1ns / 1ps

module noise_tb;

  parameter int SEED = 1;

  `include "harness.svh"

  int         file, samples, coarse_code, fine_code;
  real        interval_ns;
  string      output_name;

  turia_model #(.PARAMS(`MODEL_PARAMS), .NOISE(1'b1), .SEED(SEED)) dut (.*);

  initial begin
    if (!$value$plusargs("coarse=%d", coarse_code) || !$value$plusargs("fine=%d", fine_code)
        || !$value$plusargs("samples=%d", samples) || !$value$plusargs("interval_ns=%g", interval_ns)
        || !$value$plusargs("output=%s", output_name))
      $fatal(1, "noise_tb: needs +coarse, +fine, +samples, +interval_ns and +output");
    wake_at(coarse_code, fine_code);

    // record the output with no input
    file = $fopen(output_name, "w");
    if (file == 0) $fatal(1, "noise_tb: cannot write %s", output_name);
    $fwrite(file, "time v(outp,outn)\n");
    for (int sample = 0; sample < samples; sample++) begin
      $fwrite(file, "%.12e %.12e\n", $realtime * 1e-9, outp - outn);
      #(interval_ns);
    end
    $fclose(file);
    $display("noise_tb: coarse %0d fine %0d, %0d samples with seed %0d written to %s", coarse_code, fine_code,
             samples, SEED, output_name);
    $finish;
  end

endmodule
