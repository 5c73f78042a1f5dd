// Model testbench signals

// Icarus cannot pass a parameter on to the model's string parameter, so the
// parameter file comes in as a macro.
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model/turia_tt.params"
`endif

real        iin;
logic [1:0] coarse;
logic [3:0] fine;
logic [3:0] dcoc;
logic       en_bias, en_tia, en_sdc, clamp;
real        outp, outn;

// Wake the model in the sequencer's order, and leave the clamp open
task automatic wake_model();
  {en_bias, en_tia, en_sdc, clamp} = 4'b0001;
  #2000 en_bias = 1'b1;
  #4000 en_tia = 1'b1;
  #4000 en_sdc = 1'b1;
  #100000 clamp = 1'b0;
endtask

// Wake the model at one code with no input, and let it settle
task automatic wake_at(input int coarse_code, input int fine_code);
  iin = 0.0;
  coarse = coarse_code;
  fine = fine_code;
  dcoc = 4'd8;
  wake_model();
  #100000;
endtask
