// turia real-number model
`timescale 1ns / 1ps

module turia_model #(
    parameter string PARAMS = "model/turia_tt.params",
    parameter real   TIME_STEP_NS = 20.0,
    parameter bit    NOISE = 1'b1,
    parameter int    SEED = 1
) (
    input  real        iin,
    input  logic [1:0] coarse,
    input  logic [3:0] fine,
    input  logic [3:0] dcoc,
    input  logic       en_bias,
    input  logic       en_tia,
    input  logic       en_sdc,
    input  logic       clamp,
    output real        outp,
    output real        outn
);

  localparam real PI = 3.14159265358979;
  localparam int  CODES = 64;

  // Parameters from block simulations
  real r_string_ohm [CODES];  // string resistance at each code, DC sweep of tia_core with gain_ctrl
  real pole_tia_hz  [CODES];  // closed TIA loop pole at each code
  real conv_gain;             // differential output over tia - vrep, dcoc with sdc
  real pole_conv_hz;          // converter pole with the 2 pF loads
  real noise_a_rthz;          // input-referred current noise density, white estimate from .noise
  real vcm;                   // common-mode reference
  real cm_offset_v;           // output common mode minus vcm
  real offset_v;              // differential output offset at DCOC code 8
  real dcoc_step_v;           // differential output step for one DCOC code
  real swing_v;               // largest differential output before the converter clips
  real wake_bias_us;          // en_bias to settled bias currents
  real wake_tia_us;           // en_tia to a settled TIA operating point
  real wake_sdc_us;           // en_sdc to a settled converter
  real clamp_tau_us;          // clamp time constant on the 2 pF loads

  localparam int SCALARS = 12;
  string scalar_names [SCALARS] = '{"conv_gain", "pole_conv_hz", "noise_a_rthz", "vcm", "cm_offset_v",
      "offset_v", "dcoc_step_v", "swing_v", "wake_bias_us", "wake_tia_us", "wake_sdc_us", "clamp_tau_us"};
  real scalar_value [SCALARS];
  bit  scalar_loaded [SCALARS];
  bit  r_loaded [CODES];
  bit  pole_loaded [CODES];

  // Read one number or stop
  function automatic real number(input string text, input string line);
    for (int i = 0; i < text.len(); i++)
      if (!((text[i] >= "0" && text[i] <= "9") || text[i] == "+" || text[i] == "-" || text[i] == "."
            || text[i] == "e" || text[i] == "E"))
        $fatal(1, "turia_model: %s: not a number in line: %s", PARAMS, line);
    if (text.len() == 0)
      $fatal(1, "turia_model: %s: missing value in line: %s", PARAMS, line);
    return text.atoreal();
  endfunction

  // Store one table entry
  task automatic set_entry(input string name, input int index, input real value, input string line);
    if (index < 0 || index >= CODES)
      $fatal(1, "turia_model: %s: code out of range in line: %s", PARAMS, line);
    if (name == "r_string_ohm") begin
      r_string_ohm[index] = value;
      r_loaded[index] = 1;
    end else if (name == "pole_tia_hz") begin
      pole_tia_hz[index] = value;
      pole_loaded[index] = 1;
    end else begin
      $fatal(1, "turia_model: %s: unknown table in line: %s", PARAMS, line);
    end
  endtask

  // Store one scalar
  task automatic set_scalar(input string name, input real value, input string line);
    int found;
    found = -1;
    for (int i = 0; i < SCALARS; i++)
      if (scalar_names[i] == name) found = i;
    if (found < 0) $fatal(1, "turia_model: %s: unknown parameter in line: %s", PARAMS, line);
    scalar_value[found] = value;
    scalar_loaded[found] = 1;
  endtask

  // Read the parameter file
  // Lines are "name value" or "name code value"; # starts a comment.
  task automatic load_parameters();
    int    file;
    int    fields;
    string line, name, first, second;

    file = $fopen(PARAMS, "r");
    if (file == 0) $fatal(1, "turia_model: cannot open %s", PARAMS);
    while ($fgets(line, file) != 0) begin
      name = "";
      first = "";
      second = "";
      fields = $sscanf(line, "%s %s %s", name, first, second);
      if (fields <= 0 || name[0] == "#") continue;
      if (fields == 3) set_entry(name, number(first, line), number(second, line), line);
      else if (fields == 2) set_scalar(name, number(first, line), line);
      else $fatal(1, "turia_model: %s: cannot read line: %s", PARAMS, line);
    end
    $fclose(file);

    for (int i = 0; i < SCALARS; i++)
      if (!scalar_loaded[i]) $fatal(1, "turia_model: %s: %s is missing", PARAMS, scalar_names[i]);
    conv_gain = scalar_value[0];
    pole_conv_hz = scalar_value[1];
    noise_a_rthz = scalar_value[2];
    vcm = scalar_value[3];
    cm_offset_v = scalar_value[4];
    offset_v = scalar_value[5];
    dcoc_step_v = scalar_value[6];
    swing_v = scalar_value[7];
    wake_bias_us = scalar_value[8];
    wake_tia_us = scalar_value[9];
    wake_sdc_us = scalar_value[10];
    clamp_tau_us = scalar_value[11];
    for (int code = 0; code < CODES; code++) begin
      if (!r_loaded[code]) $fatal(1, "turia_model: %s: r_string_ohm of code %0d is missing", PARAMS, code);
      if (!pole_loaded[code]) $fatal(1, "turia_model: %s: pole_tia_hz of code %0d is missing", PARAMS, code);
    end
  endtask

  // First-order step towards a target
  function automatic real settle(input real state, input real target, input real tau_s);
    if (tau_s <= 0.0) return target;
    return target + (state - target) * $exp(-TIME_STEP_NS * 1e-9 / tau_s);
  endfunction

  function automatic real pole_tau(input real pole_hz);
    return 1.0 / (2.0 * PI * pole_hz);
  endfunction

  // Wake-up time to a settling time constant, 1% in ln(100) time constants
  function automatic real wake_tau(input real wake_us);
    return wake_us * 1e-6 / $ln(100.0);
  endfunction

  real bias_level;     // 0 off, 1 settled
  real tia_level;      // 0 off, 1 settled
  real sdc_level;      // 0 off, 1 settled
  real tia_v;          // tia - vrep
  real diff_v;         // converter differential output
  real out_p, out_n;   // load capacitor voltages
  real noise_i;
  int  seed;
  int  code;

  initial begin
    load_parameters();
    seed = SEED;
    bias_level = 0.0;
    tia_level = 0.0;
    sdc_level = 0.0;
    tia_v = 0.0;
    diff_v = 0.0;
    out_p = vcm;
    out_n = vcm;
    outp = vcm;
    outn = vcm;
  end

  // Advance the model one time step
  always #(TIME_STEP_NS) begin
    real target, drive_p, drive_n, sigma;

    code = $isunknown({coarse, fine}) ? -1 : {coarse, fine};

    // Wake-up of each block behind its enable and the one before it
    bias_level = en_bias === 1'b1 ? settle(bias_level, 1.0, wake_tau(wake_bias_us)) : 0.0;
    tia_level = en_tia === 1'b1 ? settle(tia_level, bias_level, wake_tau(wake_tia_us)) : 0.0;
    sdc_level = en_sdc === 1'b1 ? settle(sdc_level, tia_level, wake_tau(wake_sdc_us)) : 0.0;

    // Input noise, white and band-limited by the time step
    sigma = NOISE ? noise_a_rthz * $sqrt(1.0 / (2.0 * TIME_STEP_NS * 1e-9)) : 0.0;
    noise_i = sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;

    // TIA: string resistance behind the loop pole
    // An unknown code holds the last state.
    if (code >= 0) begin
      target = tia_level * r_string_ohm[code] * (iin + noise_i);
      tia_v = settle(tia_v, target, pole_tau(pole_tia_hz[code]));
    end

    // Converter: gain, DCOC shift and clipping behind its own pole
    target = conv_gain * tia_v + offset_v;
    if (!$isunknown(dcoc)) target += (int'(dcoc) - 8) * dcoc_step_v;
    target *= sdc_level;
    if (target > swing_v) target = swing_v;
    if (target < -swing_v) target = -swing_v;
    diff_v = settle(diff_v, target, pole_tau(pole_conv_hz));

    // Clamp or drive the loads
    // diff_v already carries the converter's pole, and the gates of the clamp charge the 2 pF
    // loads in some ns either way, so both states share the clamp's time constant.
    if (clamp === 1'b0) begin
      drive_p = vcm + cm_offset_v + diff_v / 2.0;
      drive_n = vcm + cm_offset_v - diff_v / 2.0;
    end else begin
      drive_p = vcm;
      drive_n = vcm;
    end
    out_p = settle(out_p, drive_p, clamp_tau_us * 1e-6);
    out_n = settle(out_n, drive_n, clamp_tau_us * 1e-6);
    outp = out_p;
    outn = out_n;
  end

endmodule
