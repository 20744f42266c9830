// Reset test of busro_cal with clk_core stopped
`timescale 1ns / 1ps

module busro_cal_reset_tb;

  // Copies: clk_core held low, held high or never driven from time 0, and clk_core
  // stopped low or high after a release. In the three never-clocked copies every other
  // input is left unknown, as at power-up, and rst_n goes from unknown to low at 5 ns.
  // In the stopping copies en drops during the run, and again with clk_core stopped.

  localparam real CLK_HALF   = 500.0;               // ns, 1 MHz
  localparam real REF_PERIOD = 30517.578125;        // ns, 32.768 kHz

  logic rst_never;                                  // unknown until 5 ns
  logic rst_stop;
  logic clk_never_low  = 1'b0;
  logic clk_never_high = 1'b1;
  logic clk_never_x;                                // never driven
  logic clk_stop_low   = 1'b0;
  logic clk_stop_high  = 1'b0;
  logic clk_ref        = 1'b0;
  logic clk_ref_x;                                  // never driven
  logic start_x, load_x, en_x;                      // never driven
  logic en_stop        = 1'b1;
  logic [5:0] trim_in_x;                            // never driven

  logic [5:0] trim [5];
  logic       done [5];
  logic       fail [5];

  busro_cal never_low (.clk_core(clk_never_low), .clk_ref(clk_ref_x), .rst_n(rst_never), .en(en_x),
    .start(start_x), .load(load_x), .trim_in(trim_in_x), .trim(trim[0]), .done(done[0]), .fail(fail[0]));
  busro_cal never_high (.clk_core(clk_never_high), .clk_ref(clk_ref_x), .rst_n(rst_never), .en(en_x),
    .start(start_x), .load(load_x), .trim_in(trim_in_x), .trim(trim[1]), .done(done[1]), .fail(fail[1]));
  busro_cal never_x (.clk_core(clk_never_x), .clk_ref(clk_ref_x), .rst_n(rst_never), .en(en_x),
    .start(start_x), .load(load_x), .trim_in(trim_in_x), .trim(trim[2]), .done(done[2]), .fail(fail[2]));
  busro_cal stop_low (.clk_core(clk_stop_low), .clk_ref(clk_ref), .rst_n(rst_stop), .en(en_stop),
    .start(1'b0), .load(1'b0), .trim_in(6'd0), .trim(trim[3]), .done(done[3]), .fail(fail[3]));
  busro_cal stop_high (.clk_core(clk_stop_high), .clk_ref(clk_ref), .rst_n(rst_stop), .en(en_stop),
    .start(1'b0), .load(1'b0), .trim_in(6'd0), .trim(trim[4]), .done(done[4]), .fail(fail[4]));

  int unknown_outputs = 0;

  function automatic string copy_name(input int copy);
    case (copy)
      0: return "never_low";
      1: return "never_high";
      2: return "never_x";
      3: return "stop_low";
      default: return "stop_high";
    endcase
  endfunction

  // Count the X or Z bits of one copy's outputs
  task automatic check_copy(input int copy, input string when);
    logic [7:0] bits = {trim[copy], done[copy], fail[copy]};
    int unknown = 0;
    for (int k = 0; k < 8; k++)
      if (bits[k] !== 1'b0 && bits[k] !== 1'b1) unknown++;
    unknown_outputs += unknown;
    $display("%0s %0s, %0s: trim %b, done %b, fail %b", (unknown == 0) ? "PASS" : "MISS",
             copy_name(copy), when, trim[copy], done[copy], fail[copy]);
  endtask

  // Reference for the stopping copies, by count of periods from time 0
  bit ref_on = 1'b1;
  initial begin : reference
    for (int k = 1; ref_on; k++) begin
      #(k * REF_PERIOD - REF_PERIOD / 2.0 - $realtime) clk_ref = 1'b1;
      #(k * REF_PERIOD - $realtime) clk_ref = 1'b0;
    end
  end

  // Clocks of the stopping copies: 1 MHz until the count of cycles is reached, then held
  int cycles_low = 0, cycles_high = 0;
  bit run_low = 1'b1, run_high = 1'b1;
  initial while (run_low) begin
    #CLK_HALF clk_stop_low = 1'b1;
    #CLK_HALF clk_stop_low = 1'b0;
    cycles_low++;
  end
  initial while (run_high) begin
    #CLK_HALF clk_stop_high = 1'b1;
    cycles_high++;
    #CLK_HALF if (run_high) clk_stop_high = 1'b0;
  end

  initial begin
    #5.0;
    rst_never = 1'b0;
    rst_stop  = 1'b0;

    // Clock never toggling
    #1.0;
    for (int copy = 0; copy < 3; copy++) check_copy(copy, "1 ns after reset");
    #(10.0 * CLK_HALF);
    for (int copy = 0; copy < 3; copy++) check_copy(copy, "5 us after reset");

    // Clock running through a release and into a calibration, then stopped
    #(20.0 * CLK_HALF);
    rst_stop = 1'b1;
    wait (cycles_low == 150 && cycles_high == 150);
    en_stop = 1'b0;
    #(6.0 * CLK_HALF);
    en_stop = 1'b1;
    wait (cycles_low == 300 && cycles_high == 300);
    run_low  = 1'b0;
    run_high = 1'b0;
    #(4.0 * CLK_HALF);
    $display("stop_low and stop_high before reset: trim %0d and %0d, done %b and %b, clk_core %b and %b",
             trim[3], trim[4], done[3], done[4], clk_stop_low, clk_stop_high);
    #(CLK_HALF / 3.0);
    rst_stop = 1'b0;
    #1.0;
    for (int copy = 3; copy < 5; copy++) check_copy(copy, "1 ns after reset, clk_core stopped");
    #(100.0 * CLK_HALF);
    en_stop = 1'b0;
    #(4.0 * CLK_HALF);
    en_stop = 1'b1;
    #(96.0 * CLK_HALF);
    for (int copy = 3; copy < 5; copy++) check_copy(copy, "100 us after reset, clk_core stopped");
    for (int copy = 0; copy < 3; copy++) check_copy(copy, "at the end");

    ref_on = 1'b0;
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
