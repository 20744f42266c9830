// Busro calibration on the model
`timescale 1ns / 1fs

module busro_model_tb #(
  parameter real VDD_LEVEL = 3.3
);

  localparam real REF_HALF_NS = 1.0e9 / 32768.0 / 2.0;
  // Eight windows take about 4.7 ms, so 12 ms means the logic has hung
  localparam int  REF_LIMIT = 400;

  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b1;
  logic       clk, clk_core, done, fail;
  logic [5:0] trim;

  // Icarus passes no string parameter down, so the table sits in the working folder
  busro_osc #(.PARAMS("params.txt")) oscillator (
    .VDD(VDD_LEVEL), .VDD_CORE(1.2), .VSS(0.0), .en(1'b1), .trim(trim),
    .clk(clk), .clk_core(clk_core));

  busro_cal calibration (
    .clk_core(clk_core), .clk_ref(clk_ref), .rst_n(rst_n), .en(1'b1), .start(1'b0), .load(1'b0),
    .trim_in(6'd0), .trim(trim), .done(done), .fail(fail));

  // Reference clock, 32.768 kHz
  initial forever #(REF_HALF_NS) clk_ref = ~clk_ref;

  initial begin
    int      periods;
    realtime first, last;

    // Assert reset once every process waits on it, and print the model at every code
    #1;
    rst_n = 1'b0;
    for (int code = 0; code < 64; code++)
      $display("model_code %0d %.9e", code, oscillator.frequency(code));

    // Release reset and wait for done, bounded by reference periods
    #10 rst_n = 1'b1;
    periods = 0;
    while (!done && periods < REF_LIMIT) begin
      @(posedge clk_ref);
      periods++;
    end
    if (!done) $fatal(1, "busro_model_tb: no done within %0d reference periods", REF_LIMIT);
    $display("calibration trim %0d done %0d fail %0d after %0d reference periods",
             trim, done, fail, periods);

    // Measure the calibrated clock over 100 periods
    @(posedge clk_core);
    first = $realtime;
    repeat (100) @(posedge clk_core);
    last = $realtime;
    $display("calibrated_mhz %.9f", 100.0e3 / (last - first));
    $finish;
  end

endmodule
