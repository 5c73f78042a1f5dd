// Model linearity sweep
`timescale 1ns / 1ps

`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model/turia_tt.params"
`endif

module linearity_tb;

  real        iin;
  logic [1:0] coarse;
  logic [3:0] fine;
  logic [3:0] dcoc;
  logic       en_bias, en_tia, en_sdc, clamp;
  real        outp, outn;
  int         file, steps, coarse_code, fine_code;
  real        full_scale;
  string      output_name;

  turia_model #(.PARAMS(`MODEL_PARAMS), .NOISE(1'b0)) dut (.*);

  initial begin
    if (!$value$plusargs("coarse=%d", coarse_code) || !$value$plusargs("fine=%d", fine_code)
        || !$value$plusargs("full_scale=%g", full_scale) || !$value$plusargs("steps=%d", steps)
        || !$value$plusargs("output=%s", output_name))
      $fatal(1, "linearity_tb: needs +coarse, +fine, +full_scale, +steps and +output");
    iin = 0.0;
    coarse = coarse_code;
    fine = fine_code;
    dcoc = 4'd8;
    {en_bias, en_tia, en_sdc, clamp} = 4'b0001;

    // wake the model in the sequencer's order
    #2000 en_bias = 1'b1;
    #4000 en_tia = 1'b1;
    #4000 en_sdc = 1'b1;
    #100000 clamp = 1'b0;
    #100000;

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
