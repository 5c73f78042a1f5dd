// Model transimpedance at 1 kHz
`timescale 1ns / 1ps

// Icarus cannot pass a parameter on to the model's string parameter, so the
// parameter file comes in as a macro.
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model/turia_tt.params"
`endif

module tz_tb;

  parameter real AMPLITUDE_A = 10e-9;
  parameter real SAMPLE_NS = 1000.0;

  localparam real PI = 3.14159265358979;

  real        iin;
  logic [1:0] coarse;
  logic [3:0] fine;
  logic [3:0] dcoc;
  logic       en_bias, en_tia, en_sdc, clamp;
  real        outp, outn;
  int         file;
  string      name;

  turia_model #(.PARAMS(`MODEL_PARAMS), .NOISE(1'b0)) dut (.*);

  // drive a 1 kHz sine
  always #(SAMPLE_NS / 10.0) iin = AMPLITUDE_A * $sin(2.0 * PI * 1e3 * $realtime * 1e-9);

  initial begin
    iin = 0.0;
    coarse = 2'd0;
    fine = 4'd0;
    dcoc = 4'd8;
    en_bias = 1'b0;
    en_tia = 1'b0;
    en_sdc = 1'b0;
    clamp = 1'b1;

    // wake the model in the sequencer's order
    $display("tz_tb: waking the model with %s", `MODEL_PARAMS);
    #2000 en_bias = 1'b1;
    #4000 en_tia = 1'b1;
    #4000 en_sdc = 1'b1;
    #100000 clamp = 1'b0;

    // record two periods at each setting after 1 ms of settling
    for (int setting = 0; setting < 8; setting++) begin
      coarse = setting / 2;
      fine = setting % 2 ? 4'd15 : 4'd0;
      #1000000;
      name = $sformatf("model_tz_c%0d_f%0d.dat", coarse, fine);
      file = $fopen(name, "w");
      if (file == 0) $fatal(1, "tz_tb: cannot write %s", name);
      $fwrite(file, "time iin v(outp,outn)\n");
      repeat (int'(2e6 / SAMPLE_NS) + 1) begin
        $fwrite(file, "%.12e %.12e %.12e\n", $realtime * 1e-9, iin, outp - outn);
        #(SAMPLE_NS);
      end
      $fclose(file);
      $display("tz_tb: coarse %0d fine %0d written to %s", coarse, fine, name);
    end
    $finish;
  end

endmodule
