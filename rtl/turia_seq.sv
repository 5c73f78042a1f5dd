// turia wake-up sequencer

module turia_seq (
    input  logic clk,
    input  logic pd_n,
    output logic en_bias,
    output logic en_tia,
    output logic en_sdc,
    output logic clamp,
    output logic ready
);

  // Counts are clock edges after en_bias rises
  localparam logic [5:0] TIA_AT     = 6'd3;
  localparam logic [5:0] SDC_AT     = 6'd7;
  localparam logic [5:0] UNCLAMP_AT = 6'd57;
  localparam logic [5:0] READY_AT   = 6'd59;

  logic       gated_clk;
  logic       sync_first;
  logic [5:0] count;
  logic       delay_sdc_first_n;
  logic       delay_sdc_second_n;
  logic       delay_tia_first_n;
  logic       delay_tia_second_n;
  logic       delay_bias_first_n;
  logic       delay_bias_second_n;
  logic       clear_sdc_n;
  logic       clear_tia_n;
  logic       clear_bias_n;

  // Stagger the enable clears behind the pin
  // These delay cells clear the enables with no clock running, a few tenths of
  // a ns apart after clamp rises, in the order en_sdc, en_tia, en_bias. Three
  // cells per step keep en_sdc behind clamp at the slow corner. dlymetal6s6s_1
  // is used because every one of its devices has a valid model at tt, ss and ff,
  // which dlygate4sd3_1 (pfet_01v8_hvt of L 0.5 um) lacks at ss. Keep them
  // through synthesis and place-and-route.
  (* keep *) sky130_fd_sc_hd__dlymetal6s6s_1 delay_sdc_first   (.A(pd_n),                .X(delay_sdc_first_n));
  (* keep *) sky130_fd_sc_hd__dlymetal6s6s_1 delay_sdc_second  (.A(delay_sdc_first_n),   .X(delay_sdc_second_n));
  (* keep *) sky130_fd_sc_hd__dlymetal6s6s_1 delay_sdc_third   (.A(delay_sdc_second_n),  .X(clear_sdc_n));
  (* keep *) sky130_fd_sc_hd__dlymetal6s6s_1 delay_tia_first   (.A(clear_sdc_n),         .X(delay_tia_first_n));
  (* keep *) sky130_fd_sc_hd__dlymetal6s6s_1 delay_tia_second  (.A(delay_tia_first_n),   .X(delay_tia_second_n));
  (* keep *) sky130_fd_sc_hd__dlymetal6s6s_1 delay_tia_third   (.A(delay_tia_second_n),  .X(clear_tia_n));
  (* keep *) sky130_fd_sc_hd__dlymetal6s6s_1 delay_bias_first  (.A(clear_tia_n),         .X(delay_bias_first_n));
  (* keep *) sky130_fd_sc_hd__dlymetal6s6s_1 delay_bias_second (.A(delay_bias_first_n),  .X(delay_bias_second_n));
  (* keep *) sky130_fd_sc_hd__dlymetal6s6s_1 delay_bias_third  (.A(delay_bias_second_n), .X(clear_bias_n));

  // Gate the clock from the pin
  // pd_n itself enables the gate. An enable from the synchroniser would stop the
  // clock with sync_first cleared, and wake-up would never start. A plain AND
  // toggles no inner node while pd_n is low, where a latch-based gate cell
  // still switches its own clock inverters.
  (* keep *) sky130_fd_sc_hd__and2_1 clock_gate (.A(clk), .B(pd_n), .X(gated_clk));

  // Synchronise pd_n, second stage is en_bias
  always_ff @(posedge gated_clk or negedge pd_n)
    if (!pd_n) sync_first <= 1'b0;
    else       sync_first <= 1'b1;

  always_ff @(posedge gated_clk or negedge clear_bias_n)
    if (!clear_bias_n) en_bias <= 1'b0;
    else               en_bias <= sync_first;

  // Count wake-up and settling, saturating
  always_ff @(posedge gated_clk or negedge pd_n)
    if (!pd_n)                             count <= '0;
    else if (en_bias && count != READY_AT) count <= count + 6'd1;

  // Release the blocks in order
  always_ff @(posedge gated_clk or negedge clear_tia_n)
    if (!clear_tia_n) en_tia <= 1'b0;
    else              en_tia <= count >= TIA_AT;

  always_ff @(posedge gated_clk or negedge clear_sdc_n)
    if (!clear_sdc_n) en_sdc <= 1'b0;
    else              en_sdc <= count >= SDC_AT;

  // Unclamp after settling, then raise ready
  always_ff @(posedge gated_clk or negedge pd_n)
    if (!pd_n) clamp <= 1'b1;
    else       clamp <= !(count >= UNCLAMP_AT);

  always_ff @(posedge gated_clk or negedge pd_n)
    if (!pd_n) ready <= 1'b0;
    else       ready <= count == READY_AT;

endmodule
