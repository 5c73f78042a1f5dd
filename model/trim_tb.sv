// Model DCOC trim over drawn offsets
`timescale 1ns / 1ps

module trim_tb;

  `include "harness.svh"

  int         offsets_file, file, fields, sample;
  real        offset;
  string      offsets_name, output_name;

  turia_model #(.PARAMS(`MODEL_PARAMS), .NOISE(1'b0)) dut (.*);

  initial begin
    if (!$value$plusargs("offsets=%s", offsets_name) || !$value$plusargs("output=%s", output_name))
      $fatal(1, "trim_tb: needs +offsets and +output");
    iin = 0.0;
    coarse = 2'd3;
    fine = 4'd15;
    dcoc = 4'd8;

    wake_model();

    offsets_file = $fopen(offsets_name, "r");
    if (offsets_file == 0) $fatal(1, "trim_tb: cannot open %s", offsets_name);
    file = $fopen(output_name, "w");
    if (file == 0) $fatal(1, "trim_tb: cannot write %s", output_name);
    $fwrite(file, "sample offset");
    for (int code = 0; code < 16; code++) $fwrite(file, " code%0d", code);
    $fwrite(file, "\n");

    // give each drawn offset to the model and read the output at every code
    // The drawn offset replaces the model's own offset at DCOC code 8.
    sample = 0;
    while ($fscanf(offsets_file, "%g", offset) == 1) begin
      dut.offset_v = offset;
      $fwrite(file, "%0d %.9e", sample, offset);
      for (int code = 0; code < 16; code++) begin
        dcoc = code;
        #5000;
        $fwrite(file, " %.9e", outp - outn);
      end
      $fwrite(file, "\n");
      sample++;
    end
    if (!$feof(offsets_file)) $fatal(1, "trim_tb: %s: garbled offset after sample %0d", offsets_name, sample);
    $fclose(offsets_file);
    $fclose(file);
    $display("trim_tb: %0d samples trimmed, written to %s", sample, output_name);
    $finish;
  end

endmodule
