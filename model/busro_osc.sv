// Busro oscillator, real-number model
`timescale 1ns / 1fs

module busro_osc #(
  parameter string PARAMS = "busro_params.txt",
  // level_up delays of en at tt, in ns
  parameter real EN_RISE_DELAY = 34.0,
  parameter real EN_FALL_DELAY = 373.0
) (
  input  real        VDD,
  input  real        VDD_CORE,
  input  real        VSS,
  input  logic       en,
  input  logic [5:0] trim,
  output logic       clk,
  output logic       clk_core
);

  // Corner parameters
  real vdd_file, vh, vl, c_charge, c_discharge;
  real ich [3][64];
  real idis[3][64];
  real td_h[64], td_l[64];

  // Supplies taken as valid, as level_up and the reference need them
  localparam real VDD_MIN      = 2.4;
  localparam real VDD_CORE_MIN = 0.6;

  // Read the file of one corner
  // Lines are '# comment', 'name value', or 'code N' with eight values.
  initial begin : read_params
    integer     fd, code, fields, count;
    reg [127:0] word;
    reg [2047:0] rest;
    real        value;
    real        row[8];
    bit         seen[64];

    fd = $fopen(PARAMS, "r");
    if (fd == 0) $fatal(1, "busro_osc: cannot open parameter file %0s", PARAMS);
    vdd_file = 0.0; vh = 0.0; vl = 0.0; c_charge = 0.0; c_discharge = 0.0;
    count = 0;
    while ($fscanf(fd, "%s", word) == 1) begin
      if (word == "#") begin
        fields = $fgets(rest, fd);
      end else if (word == "code") begin
        fields = $fscanf(fd, "%d %f %f %f %f %f %f %f %f", code,
                         row[0], row[1], row[2], row[3], row[4], row[5], row[6], row[7]);
        if (fields != 9 || code < 0 || code > 63)
          $fatal(1, "busro_osc: %0s has a code row that is not a code and eight values", PARAMS);
        for (int tap = 0; tap < 3; tap++) begin
          ich[tap][code]  = row[tap];
          idis[tap][code] = row[3 + tap];
          if (ich[tap][code] <= 0.0 || idis[tap][code] <= 0.0)
            $fatal(1, "busro_osc: %0s has a branch current that is not positive at code %0d", PARAMS, code);
        end
        td_h[code] = row[6];
        td_l[code] = row[7];
        seen[code] = 1'b1;
        count++;
      end else begin
        if ($fscanf(fd, "%f", value) != 1)
          $fatal(1, "busro_osc: %0s has no value after %0s", PARAMS, word);
        if (word == "vdd") vdd_file = value;
        else if (word == "vh") vh = value;
        else if (word == "vl") vl = value;
        else if (word == "c_charge") c_charge = value;
        else if (word == "c_discharge") c_discharge = value;
        else $fatal(1, "busro_osc: %0s has the unknown name %0s", PARAMS, word);
      end
    end
    $fclose(fd);

    for (int k = 0; k < 64; k++)
      if (!seen[k]) $fatal(1, "busro_osc: %0s has no row for code %0d", PARAMS, k);
    if (count != 64)
      $fatal(1, "busro_osc: %0s has %0d code rows, not 64", PARAMS, count);
    if (vdd_file <= 0.0 || vl <= 0.0 || vh <= vl || c_charge <= 0.0 || c_discharge <= 0.0)
      $fatal(1, "busro_osc: %0s lacks vdd, vh, vl, c_charge or c_discharge", PARAMS);
  end

  // Time to ramp across the thresholds, with 1/I averaged over vl, vmid and vh
  function automatic real ramp_time(input real capacitance, input real i_low, input real i_mid,
                                    input real i_high);
    return capacitance * (vh - vl) * (1.0 / i_low + 4.0 / i_mid + 1.0 / i_high) / 6.0;
  endfunction

  // Half periods in seconds, each with both turning-point delays
  function automatic real half_charge(input int code);
    return ramp_time(c_charge, ich[0][code], ich[1][code], ich[2][code]) + td_h[code] + td_l[code];
  endfunction

  function automatic real half_discharge(input int code);
    return ramp_time(c_discharge, idis[0][code], idis[1][code], idis[2][code]) + td_h[code] + td_l[code];
  endfunction

  // Frequency at a code, for benches
  function automatic real frequency(input int code);
    return 1.0 / (half_charge(code) + half_discharge(code));
  endfunction

  // Enable through level_up
  // The delays are inertial, so a low pulse shorter than their difference never reaches en_h.
  logic en_h;
  assign #(EN_RISE_DELAY, EN_FALL_DELAY) en_h = (en === 1'b1);

  wire powered = VDD > VDD_MIN && VDD_CORE > VDD_CORE_MIN && en_h === 1'b1;

  // Stop at once when power or en_h drops
  always @(negedge powered) disable oscillate.run;

  // Clock low in the charge half and high in the discharge half
  // Every start ramps tri from VSS, and the code is read again at every half period.
  initial begin : oscillate
    real first_ramp;
    forever begin
      clk = 1'b0;
      wait (powered);
      begin : run
        first_ramp = c_charge * vh * 2.0 / (ich[0][trim] + ich[1][trim]) + td_h[trim];
        #(first_ramp * 1e9);
        forever begin
          clk = 1'b1;
          #(half_discharge(trim) * 1e9);
          clk = 1'b0;
          #(half_charge(trim) * 1e9);
        end
      end
    end
  end

  assign clk_core = clk;

endmodule
