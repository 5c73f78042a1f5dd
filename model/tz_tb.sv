// Model transimpedance at 1 kHz
`timescale 1ns / 1ps

module tz_tb;

  parameter real AMPLITUDE_A = 10e-9;
  parameter real SAMPLE_NS = 1000.0;

  localparam real PI = 3.14159265358979;

  `include "harness.svh"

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

    $display("tz_tb: waking the model with %s", `MODEL_PARAMS);
    wake_model();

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
