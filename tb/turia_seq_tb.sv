// turia sequencer testbench
`timescale 1ns / 1ps

// Icarus cannot hand a string parameter on to an instance, so the parameter
// file comes in as a macro (-DTURIA_PARAMS="path").
`ifndef TURIA_PARAMS
`define TURIA_PARAMS "model/turia_tt.params"
`endif

module turia_seq_tb #(
    parameter int SEED = 1
);

  localparam string PARAMS = `TURIA_PARAMS;

  localparam realtime HALF_PERIOD = 500.0;
  localparam realtime CLEAR_LIMIT = 5.0;
  localparam realtime WAKE_LIMIT = 100000.0;
  localparam realtime WAKE_TIMEOUT = 150000.0;
  localparam realtime SETTLE_WAIT = 20000.0;
  localparam realtime CODE_WAIT = 40000.0;
  localparam realtime BENCH_LIMIT = 10000000.0;
  localparam real     SETTLE_PCT = 1.0;
  localparam real     TZ_PCT = 1.0;
  localparam real     INPUT_A = 100e-9;
  localparam real     STEP_INPUT_A = 50e-9;

  // Output edges after the en_bias edge
  // Each output is registered from the counter, so it moves one edge after
  // the count that the RTL names (en_tia at count 3 moves on edge 4).
  localparam int TIA_EDGE = 4;
  localparam int SDC_EDGE = 8;
  localparam int UNCLAMP_EDGE = 58;
  localparam int READY_EDGE = 60;

  // Events that the monitors mark
  localparam int PD_RISE = 0;
  localparam int BIAS_RISE = 1;
  localparam int TIA_RISE = 2;
  localparam int SDC_RISE = 3;
  localparam int UNCLAMP = 4;
  localparam int READY_RISE = 5;
  localparam int PD_FALL = 6;
  localparam int CLAMP_RISE = 7;
  localparam int SDC_FALL = 8;
  localparam int TIA_FALL = 9;
  localparam int BIAS_FALL = 10;
  localparam int READY_FALL = 11;
  localparam int EVENTS = 12;

  string event_name [EVENTS] = '{"pd_n rise", "en_bias rise", "en_tia rise", "en_sdc rise",
      "clamp fall", "ready rise", "pd_n fall", "clamp rise", "en_sdc fall", "en_tia fall",
      "en_bias fall", "ready fall"};

  logic clk = 1'b0;
  logic pd_n;
  logic en_bias, en_tia, en_sdc, clamp, ready;
  logic [1:0] coarse = 2'd3;
  logic [3:0] fine = 4'd15;
  logic [3:0] dcoc = 4'd8;
  real iin = INPUT_A;
  real outp, outn;

  bit clock_running = 1'b1;
  int failures = 0;

  // Clock, held at its level while stopped
  always #(HALF_PERIOD) if (clock_running) clk = !clk;

  turia_seq sequencer (
      .clk(clk),
      .pd_n(pd_n),
      .en_bias(en_bias),
      .en_tia(en_tia),
      .en_sdc(en_sdc),
      .clamp(clamp),
      .ready(ready)
  );

  turia_model #(
      .PARAMS(`TURIA_PARAMS),
      .NOISE(1'b0),
      .SEED(SEED)
  ) model (
      .iin(iin),
      .coarse(coarse),
      .fine(fine),
      .dcoc(dcoc),
      .en_bias(en_bias),
      .en_tia(en_tia),
      .en_sdc(en_sdc),
      .clamp(clamp),
      .outp(outp),
      .outn(outn)
  );

  function automatic void fail(input string message);
    failures++;
    $display("FAIL at %.3f us: %s", $realtime / 1000.0, message);
  endfunction

  function automatic real output_diff();
    return outp - outn;
  endfunction

  // Read the gain table of the model's parameter file
  real conv_gain;
  real r_string_ohm [64];

  task automatic read_gain_table();
    int    file;
    int    fields;
    int    loaded;
    bit    gain_loaded;
    string line, name, first, second;

    file = $fopen(PARAMS, "r");
    if (file == 0) $fatal(1, "turia_seq_tb: cannot open %s", PARAMS);
    loaded = 0;
    gain_loaded = 0;
    while ($fgets(line, file) != 0) begin
      name = "";
      fields = $sscanf(line, "%s %s %s", name, first, second);
      if (fields == 2 && name == "conv_gain") begin
        conv_gain = first.atoreal();
        gain_loaded = 1;
      end else if (fields == 3 && name == "r_string_ohm") begin
        r_string_ohm[first.atoi()] = second.atoreal();
        loaded++;
      end
    end
    $fclose(file);
    if (!gain_loaded || loaded != 64)
      $fatal(1, "turia_seq_tb: %s: conv_gain or r_string_ohm of some code is missing", PARAMS);
  endtask

  // Count clock edges and gated edges
  int      clock_edges = 0;
  int      gated_edges = 0;
  int      low_clock_edges = 0;
  bit      first_gated_seen = 0;
  realtime first_gated_time;

  always @(posedge clk) begin
    clock_edges++;
    if (pd_n === 1'b0) low_clock_edges++;
  end

  always @(posedge sequencer.gated_clk) begin
    gated_edges++;
    if (!first_gated_seen) begin
      first_gated_seen = 1;
      first_gated_time = $realtime;
    end
    if (pd_n !== 1'b1) fail($sformatf("gated clock edge reached the flops with pd_n %b", pd_n));
  end

  always @(sequencer.gated_clk)
    if ($realtime > 0 && $isunknown(sequencer.gated_clk)) fail("gated clock is unknown");

  // Mark each event with its edge counts, time and order
  int      mark_seen [EVENTS];
  int      mark_clock [EVENTS];
  int      mark_gated [EVENTS];
  int      mark_order [EVENTS];
  realtime mark_time [EVENTS];
  int      order_count = 0;
  real     diff_at_ready;

  task automatic clear_marks();
    for (int i = 0; i < EVENTS; i++) mark_seen[i] = 0;
  endtask

  task automatic note(input int which);
    order_count++;
    if (mark_seen[which] == 0) begin
      mark_clock[which] = clock_edges;
      mark_gated[which] = gated_edges;
      mark_order[which] = order_count;
      mark_time[which] = $realtime;
    end
    mark_seen[which]++;
  endtask

  always @(posedge pd_n) if (pd_n === 1'b1) note(PD_RISE);
  always @(negedge pd_n) if (pd_n === 1'b0) note(PD_FALL);
  always @(posedge en_bias) if (en_bias === 1'b1) note(BIAS_RISE);
  always @(negedge en_bias) if (en_bias === 1'b0) note(BIAS_FALL);
  always @(posedge en_tia) if (en_tia === 1'b1) note(TIA_RISE);
  always @(negedge en_tia) if (en_tia === 1'b0) note(TIA_FALL);
  always @(posedge en_sdc) if (en_sdc === 1'b1) note(SDC_RISE);
  always @(negedge en_sdc) if (en_sdc === 1'b0) note(SDC_FALL);
  always @(negedge clamp) if (clamp === 1'b0) note(UNCLAMP);
  always @(posedge clamp) if (clamp === 1'b1) note(CLAMP_RISE);
  always @(negedge ready) if (ready === 1'b0) note(READY_FALL);

  always @(posedge ready)
    if (ready === 1'b1) begin
      note(READY_RISE);
      diff_at_ready = output_diff();
    end

  // Flag any unknown output once pd_n has been low, after the time step settles
  bit outputs_judged = 0;

  always @(en_bias or en_tia or en_sdc or clamp or ready)
    #0.001 if (outputs_judged && $isunknown({en_bias, en_tia, en_sdc, clamp, ready}))
      fail($sformatf("unknown output: %s", output_state()));

  function automatic string output_state();
    return $sformatf("en_bias %b en_tia %b en_sdc %b clamp %b ready %b",
        en_bias, en_tia, en_sdc, clamp, ready);
  endfunction

  // Place the next step at a phase after the rising clock edge
  task automatic wait_phase(input realtime phase);
    @(posedge clk);
    #(phase);
  endtask

  // Check the power-down state
  task automatic check_powered_down(input string label);
    if ({en_bias, en_tia, en_sdc, ready} !== 4'b0000 || clamp !== 1'b1)
      fail($sformatf("%s: expected every enable and ready low and clamp high, saw %s",
          label, output_state()));
  endtask

  // Check the awake state
  task automatic check_awake(input string label);
    if ({en_bias, en_tia, en_sdc, ready} !== 4'b1111 || clamp !== 1'b0)
      fail($sformatf("%s: expected every enable and ready high and clamp low, saw %s",
          label, output_state()));
  endtask

  // Check that pd_n low cleared everything at once, in order
  task automatic check_cleared(input string label);
    int order [4];
    int events [4];

    events = '{CLAMP_RISE, SDC_FALL, TIA_FALL, BIAS_FALL};
    if (mark_seen[READY_FALL] != 1)
      fail($sformatf("%s: ready fell %0d times after pd_n fell", label, mark_seen[READY_FALL]));
    else if (mark_time[READY_FALL] - mark_time[PD_FALL] > CLEAR_LIMIT)
      fail($sformatf("%s: ready fell %.1f ns after pd_n", label,
          mark_time[READY_FALL] - mark_time[PD_FALL]));

    for (int i = 0; i < 4; i++) begin
      if (mark_seen[events[i]] != 1) begin
        fail($sformatf("%s: %s seen %0d times after pd_n fell", label, event_name[events[i]],
            mark_seen[events[i]]));
        return;
      end
      if (mark_time[events[i]] - mark_time[PD_FALL] > CLEAR_LIMIT)
        fail($sformatf("%s: %s came %.1f ns after pd_n fell", label, event_name[events[i]],
            mark_time[events[i]] - mark_time[PD_FALL]));
      order[i] = mark_order[events[i]];
    end

    // The kit's functional cells have no delay, so the order is that of evaluation.
    if (!(order[0] < order[1] && order[1] < order[2] && order[2] < order[3]))
      fail($sformatf("%s: expected clamp rise, en_sdc, en_tia, en_bias fall in that order, saw order %0d %0d %0d %0d",
          label, order[0], order[1], order[2], order[3]));
    if (mark_seen[READY_RISE] != 0) fail($sformatf("%s: ready rose while pd_n was low", label));
    check_powered_down(label);
  endtask

  // Check one output edge against the en_bias edge
  task automatic check_edge(input string label, input int which, input int expected);
    int gated, clock;
    gated = mark_gated[which] - mark_gated[BIAS_RISE];
    clock = mark_clock[which] - mark_clock[BIAS_RISE];
    if (gated != expected || clock != expected)
      fail($sformatf("%s: %s came %0d gated and %0d clock edges after en_bias, expected %0d",
          label, event_name[which], gated, clock, expected));
  endtask

  // Check the order and counts of one wake-up
  real wake_min_us = 1e9;
  real wake_max_us = 0.0;
  int  wake_count = 0;

  task automatic check_sequence(input string label, input bit clock_high);
    int  rises [5];
    int  falls [5];
    int  start;
    real wake_us;

    rises = '{BIAS_RISE, TIA_RISE, SDC_RISE, UNCLAMP, READY_RISE};
    falls = '{BIAS_FALL, TIA_FALL, SDC_FALL, CLAMP_RISE, READY_FALL};
    for (int i = 0; i < 5; i++)
      if (mark_seen[falls[i]] != 0)
        fail($sformatf("%s: %s during wake-up", label, event_name[falls[i]]));
    for (int i = 0; i < 5; i++)
      if (mark_seen[rises[i]] != 1) begin
        fail($sformatf("%s: %s seen %0d times during wake-up, expected once, now %s", label,
            event_name[rises[i]], mark_seen[rises[i]], output_state()));
        return;
      end

    // Start after pd_n, one clock edge earlier when the gate passes an edge at once
    start = mark_clock[BIAS_RISE] - mark_clock[PD_RISE];
    if (start != (clock_high ? 1 : 2))
      fail($sformatf("%s: en_bias rose %0d clock edges after pd_n with clk %b at the rise, expected %0d",
          label, start, clock_high, clock_high ? 1 : 2));
    if (!first_gated_seen)
      fail($sformatf("%s: no gated edge after pd_n rose", label));
    else if (clock_high && first_gated_time != mark_time[PD_RISE])
      fail($sformatf("%s: clk high at the pd_n rise, but the first gated edge came %.1f ns later",
          label, first_gated_time - mark_time[PD_RISE]));
    else if (!clock_high && first_gated_time == mark_time[PD_RISE])
      fail($sformatf("%s: clk low at the pd_n rise, but a gated edge came at once", label));

    check_edge(label, TIA_RISE, TIA_EDGE);
    check_edge(label, SDC_RISE, SDC_EDGE);
    check_edge(label, UNCLAMP, UNCLAMP_EDGE);
    check_edge(label, READY_RISE, READY_EDGE);
    if (mark_time[READY_RISE] <= mark_time[UNCLAMP])
      fail($sformatf("%s: ready rose at %.3f us, not after clamp fell at %.3f us", label,
          mark_time[READY_RISE] / 1000.0, mark_time[UNCLAMP] / 1000.0));

    wake_us = (mark_time[READY_RISE] - mark_time[PD_RISE]) / 1000.0;
    if (wake_us * 1000.0 >= WAKE_LIMIT)
      fail($sformatf("%s: wake-up took %.2f us", label, wake_us));
    if (wake_us < wake_min_us) wake_min_us = wake_us;
    if (wake_us > wake_max_us) wake_max_us = wake_us;
    wake_count++;
    $display("seq_bench: %s: ready %.2f us after pd_n rose (clk %b at the rise)", label, wake_us,
        clock_high);
  endtask

  // Check the output at ready against its settled value
  real settle_max_pct = 0.0;

  task automatic check_settled(input string label);
    real settled, error_pct;
    #(SETTLE_WAIT);
    settled = output_diff();
    if (settled < 0.01) begin
      fail($sformatf("%s: settled output %.4f V is too small to judge", label, settled));
      return;
    end
    error_pct = 100.0 * (diff_at_ready - settled) / settled;
    if (error_pct < 0.0) error_pct = -error_pct;
    if (error_pct > settle_max_pct) settle_max_pct = error_pct;
    if (error_pct > SETTLE_PCT)
      fail($sformatf("%s: output %.5f V at ready is %.3f %% from its settled %.5f V", label,
          diff_at_ready, error_pct, settled));
  endtask

  // Wake up from the current clock phase and check it
  task automatic wake(input string label);
    bit clock_high;

    clear_marks();
    first_gated_seen = 0;
    clock_high = clk;
    pd_n = 1'b1;
    fork
      wait (mark_seen[READY_RISE] != 0);
      #(WAKE_TIMEOUT);
    join_any
    disable fork;
    if (ready !== 1'b1) begin
      fail($sformatf("%s: ready did not rise within %.0f us, now %s", label,
          WAKE_TIMEOUT / 1000.0, output_state()));
      return;
    end

    // Let the other outputs of the same edge arrive
    #(CLEAR_LIMIT);
    check_sequence(label, clock_high);
    check_settled(label);
    check_awake(label);
  endtask

  // Power down for a while with the clock running
  task automatic power_down(input string label, input realtime phase, input realtime length);
    wait_phase(phase);
    clear_marks();
    pd_n = 1'b0;
    #(length);
    check_cleared(label);
  endtask

  // Stop the clock at a level, then power down
  task automatic power_down_stopped(input string label, input bit level);
    int edges_before;

    if (level) @(posedge clk);
    else @(negedge clk);
    #(HALF_PERIOD / 4) clock_running = 0;
    #(3 * HALF_PERIOD);

    edges_before = clock_edges;
    clear_marks();
    pd_n = 1'b0;
    #(CLEAR_LIMIT);
    check_cleared(label);

    #(SETTLE_WAIT);
    if (mark_seen[READY_RISE] != 0) fail($sformatf("%s: ready rose with the clock stopped", label));
    check_powered_down(label);
    if (clock_edges != edges_before) fail($sformatf("%s: the clock did not stop", label));
    clock_running = 1;
  endtask

  // Change the gain code while awake and measure the transimpedance
  task automatic change_code(input logic [1:0] new_coarse, input logic [3:0] new_fine);
    string label;
    int    code, old_code;
    real   previous, at_full, at_step, tz, expected, move, expected_move, error_pct;

    label = $sformatf("code change to coarse %0d fine %0d", new_coarse, new_fine);
    old_code = {coarse, fine};
    code = {new_coarse, new_fine};
    wait_phase(300.0);
    previous = output_diff();
    clear_marks();
    coarse = new_coarse;
    fine = new_fine;
    #(CODE_WAIT);
    at_full = output_diff();
    iin = STEP_INPUT_A;
    #(CODE_WAIT);
    at_step = output_diff();
    iin = INPUT_A;
    #(CODE_WAIT);

    for (int i = 0; i < EVENTS; i++)
      if (mark_seen[i] != 0) fail($sformatf("%s: %s while awake", label, event_name[i]));
    check_awake(label);

    expected = conv_gain * r_string_ohm[code];
    tz = (at_full - at_step) / (INPUT_A - STEP_INPUT_A);
    error_pct = 100.0 * (tz - expected) / expected;
    if (error_pct > TZ_PCT || error_pct < -TZ_PCT)
      fail($sformatf("%s: transimpedance %.1f ohm against %.1f ohm from the table", label, tz,
          expected));

    expected_move = conv_gain * (r_string_ohm[code] - r_string_ohm[old_code]) * INPUT_A;
    move = at_full - previous;
    if (move - expected_move > 0.02 * abs_real(expected_move)
        || expected_move - move > 0.02 * abs_real(expected_move))
      fail($sformatf("%s: output moved %.5f V, expected %.5f V", label, move, expected_move));
    $display("seq_bench: %s: transimpedance %.1f ohm, table %.1f ohm", label, tz, expected);
  endtask

  function automatic real abs_real(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Stop a bench that hangs
  initial begin
    #(BENCH_LIMIT);
    fail("bench did not finish");
    $display("failures = %0d", failures);
    $finish;
  end

  realtime pulse_widths [4] = '{100.0, 400.0, 900.0, 1500.0};
  realtime phases [6] = '{1.0, 250.0, 499.0, 501.0, 750.0, 999.0};

  initial begin
    read_gain_table();

    // Power up with pd_n low from an unknown start
    $display("seq_bench: power-up with pd_n low");
    #20 pd_n = 1'b0;
    #(CLEAR_LIMIT) outputs_judged = 1;
    repeat (10) begin
      @(negedge clk);
      check_powered_down("power-up");
    end

    // Wake up with clk low at the pd_n rise
    wait_phase(600.0);
    wake("first wake-up");

    // Release pd_n at each clock phase
    $display("seq_bench: clock gate, pd_n rise at each phase");
    foreach (phases[p]) begin
      power_down($sformatf("power-down before a rise at phase %.0f ns", phases[p]), 200.0, 5000.0);
      wait_phase(phases[p]);
      wake($sformatf("pd_n rise at phase %.0f ns", phases[p]));
    end

    // Short pd_n pulses after ready
    $display("seq_bench: pd_n pulses after ready");
    foreach (pulse_widths[w])
      foreach (phases[p]) begin
        string label;
        label = $sformatf("pulse of %.1f us at phase %.0f ns", pulse_widths[w] / 1000.0, phases[p]);
        power_down(label, phases[p], pulse_widths[w]);
        wake(label);
      end

    // Power down with the clock stopped low and high
    $display("seq_bench: power-down with the clock stopped");
    power_down_stopped("power-down, clock stopped low", 1'b0);
    wait_phase(700.0);
    wake("wake-up after the clock stopped low");
    power_down_stopped("power-down, clock stopped high", 1'b1);
    wait_phase(700.0);
    wake("wake-up after the clock stopped high");

    // Change the gain code while awake
    $display("seq_bench: gain code changes while awake");
    change_code(2'd2, 4'd15);
    change_code(2'd2, 4'd6);
    change_code(2'd0, 4'd0);
    change_code(2'd3, 4'd15);

    // Summary
    if (low_clock_edges == 0) fail("the clock never ran while pd_n was low");
    $display("seq_bench: %0d wake-ups, ready %.2f to %.2f us after pd_n, output at ready at most %.3g %% from settled",
        wake_count, wake_min_us, wake_max_us, settle_max_pct);
    $display("seq_bench: %0d clock edges with pd_n low, none reached the flops unless listed above",
        low_clock_edges);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
