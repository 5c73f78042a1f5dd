// turia sequencer reset test
`timescale 1ns / 1ps

module turia_seq_reset_tb;

  localparam int      CASES = 4;
  localparam int      OUTPUTS = 5;
  localparam realtime HALF_PERIOD = 500.0;
  localparam realtime SAMPLE = 10.0;
  localparam realtime SETTLE = 10.0;
  localparam realtime END_TIME = 130000.0;

  string case_name [CASES] = '{"clock running", "clock stopped low", "clock stopped high",
      "clock undriven"};
  string output_name [OUTPUTS] = '{"en_bias", "en_tia", "en_sdc", "clamp", "ready"};

  // Every signal starts unknown, as the flops do at power-up
  logic [CASES-1:0] clk;
  logic [CASES-1:0] pd_n;
  wire  [CASES-1:0] en_bias, en_tia, en_sdc, clamp, ready;

  bit [CASES-1:0]   reset_seen = '0;
  realtime          reset_time [CASES];
  bit [CASES-1:0]   ready_seen = '0;
  bit               unknown [CASES][OUTPUTS];

  for (genvar i = 0; i < CASES; i++) begin : sequencer
    turia_seq dut (
        .clk(clk[i]),
        .pd_n(pd_n[i]),
        .en_bias(en_bias[i]),
        .en_tia(en_tia[i]),
        .en_sdc(en_sdc[i]),
        .clamp(clamp[i]),
        .ready(ready[i])
    );
  end

  // Record every unknown output once pd_n has been low
  // Judging starts 10 ns after pd_n first falls, because the flops of the gate
  // netlist answer after a unit delay.
  task automatic check_case(input int i);
    logic [OUTPUTS-1:0] state;
    state = {ready[i], clamp[i], en_sdc[i], en_tia[i], en_bias[i]};
    if (ready[i] === 1'b1) ready_seen[i] = 1;
    if (!reset_seen[i] || $realtime < reset_time[i] + SETTLE) return;
    for (int j = 0; j < OUTPUTS; j++)
      if ($isunknown(state[j]) && !unknown[i][j]) begin
        unknown[i][j] = 1;
        $display("seq_reset: %s: %s unknown at %.3f us, pd_n %b", case_name[i], output_name[j],
            $realtime / 1000.0, pd_n[i]);
      end
  endtask

  for (genvar i = 0; i < CASES; i++) begin : watch
    always @(pd_n[i])
      if (pd_n[i] === 1'b0 && !reset_seen[i]) begin
        reset_seen[i] = 1;
        reset_time[i] = $realtime;
      end

    // Look again once the time step has settled
    always @(en_bias[i] or en_tia[i] or en_sdc[i] or clamp[i] or ready[i]) #0.001 check_case(i);
    always #(SAMPLE) check_case(i);
  end

  // Run the clock of one case between two times, then hold it at a level
  task automatic run_clock(input int i, input realtime start, input realtime stop, input bit level);
    #(start - $realtime);
    clk[i] = 1'b0;
    while ($realtime < stop) begin
      #(HALF_PERIOD) clk[i] = !clk[i];
    end
    if (clk[i] !== level) #(HALF_PERIOD) clk[i] = level;
  endtask

  // Drive pd_n of one case from unknown through a power-down, a wake-up and a second power-down
  task automatic drive_pd(input int i, input realtime low, input realtime high, input realtime low_again);
    #(low - $realtime) pd_n[i] = 1'b0;
    #(high - $realtime) pd_n[i] = 1'b1;
    #(low_again - $realtime) pd_n[i] = 1'b0;
  endtask

  // Clock running throughout, or stopped while pd_n falls
  initial begin
    clk[1] = 1'b0;
    clk[2] = 1'b1;
    fork
      run_clock(0, 0.0, END_TIME, 1'b0);
      run_clock(1, 20000.0, 100000.0, 1'b0);
      run_clock(2, 20000.0, 100000.0, 1'b1);
      run_clock(3, 20000.0, 100000.0, 1'b0);
      drive_pd(0, 300.0, 10300.0, 80300.0);
      drive_pd(1, 300.0, 30300.0, 101300.0);
      drive_pd(2, 300.0, 30300.0, 101300.0);
      drive_pd(3, 300.0, 30300.0, 101300.0);
    join_none
  end

  // Count the unknown outputs
  initial begin
    int count;
    #(END_TIME);
    count = 0;
    for (int i = 0; i < CASES; i++) begin
      if (!reset_seen[i] || !ready_seen[i])
        $fatal(1, "seq_reset: %s: the case did not run through power-down and ready", case_name[i]);
      for (int j = 0; j < OUTPUTS; j++) count += unknown[i][j];
      $display("seq_reset: %s: en_bias %b en_tia %b en_sdc %b clamp %b ready %b at the end",
          case_name[i], en_bias[i], en_tia[i], en_sdc[i], clamp[i], ready[i]);
    end
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
