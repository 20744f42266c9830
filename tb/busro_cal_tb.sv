// Calibration bench of busro_cal on the model
`timescale 1ns / 1fs

module busro_cal_tb;

  // Tables from tb/run_fsm.sh: the corners, each made too slow and too fast, two of code 32, and
  // each corner with code 0 at 0.988 and 0.9905 MHz and code 63 at 1.012 MHz
  // Expected results come from the model's frequency(code) on the table in use.
  localparam int CORNERS  = 4;
  localparam int SLOW     = CORNERS;
  localparam int FAST     = 2 * CORNERS;
  localparam int F32_HIGH = 3 * CORNERS;
  localparam int F32_NEAR = 3 * CORNERS + 1;
  localparam int F0_LOW   = 3 * CORNERS + 2;
  localparam int F0_NEAR  = 4 * CORNERS + 2;
  localparam int F63_HIGH = 5 * CORNERS + 2;
  localparam int TABLES   = 6 * CORNERS + 2;

  // Reference of exactly 1/32768 s; each edge lands within half a femtosecond of its time
  localparam real REF_PERIOD = 30517.578125;  // ns

  // One count of the 16-period window is 1024 Hz, and 1 MHz is 976.5625 counts
  localparam real TARGET_HZ   = 1.0e6;
  localparam real COUNT_HZ    = 1024.0;
  localparam real TARGET_N    = TARGET_HZ / COUNT_HZ;
  localparam real WITHIN_HZ   = 0.008 * TARGET_HZ;
  localparam real SLOW_FACTOR = 0.9;

  localparam logic [5:0] RESET_CODE = 6'd24;
  localparam int         TOLERANCE  = 140;
  localparam int         MAX_WINDOWS = 8;
  localparam int         TIMEOUT     = 1024;

  // States of busro_cal, in the order of its state_t
  localparam int ST_IDLE = 0, ST_SETTLING = 1, ST_ALIGN = 2, ST_COUNTING = 3, ST_DECIDE = 4,
                 ST_FINISH = 5;

  // Reference start offsets of the phase sweep, spread over about one clk_core period
  localparam int  PHASES     = 8;
  localparam real PHASE_STEP = 125.3;  // ns

  // The model, one per table
  real               vdd [TABLES];
  real               vdd_core = 1.2;
  real               vss      = 0.0;
  logic [TABLES-1:0] en;
  logic [TABLES-1:0] osc_clk_core;
  int                sel = 0;

  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       load = 1'b0;
  logic [5:0] trim_in = 6'd0;
  logic [5:0] trim;
  logic       done, fail;
  logic       clk_dut = 1'b0;
  logic       en_pin = 1'b1;

  // Only the model of the table in use follows en; the others stay still
  always_comb en = en_pin ? TABLES'(1) << sel : '0;

  busro_osc #(.PARAMS("tables/tt.txt"))               osc_tt               (.VDD(vdd[0]),  .VDD_CORE(vdd_core), .VSS(vss), .en(en[0]),  .trim(trim), .clk(), .clk_core(osc_clk_core[0]));
  busro_osc #(.PARAMS("tables/ss_hot.txt"))           osc_ss_hot           (.VDD(vdd[1]),  .VDD_CORE(vdd_core), .VSS(vss), .en(en[1]),  .trim(trim), .clk(), .clk_core(osc_clk_core[1]));
  busro_osc #(.PARAMS("tables/ss_cold.txt"))          osc_ss_cold          (.VDD(vdd[2]),  .VDD_CORE(vdd_core), .VSS(vss), .en(en[2]),  .trim(trim), .clk(), .clk_core(osc_clk_core[2]));
  busro_osc #(.PARAMS("tables/ff_cold.txt"))          osc_ff_cold          (.VDD(vdd[3]),  .VDD_CORE(vdd_core), .VSS(vss), .en(en[3]),  .trim(trim), .clk(), .clk_core(osc_clk_core[3]));
  busro_osc #(.PARAMS("tables/tt_slow.txt"))          osc_tt_slow          (.VDD(vdd[4]),  .VDD_CORE(vdd_core), .VSS(vss), .en(en[4]),  .trim(trim), .clk(), .clk_core(osc_clk_core[4]));
  busro_osc #(.PARAMS("tables/ss_hot_slow.txt"))      osc_ss_hot_slow      (.VDD(vdd[5]),  .VDD_CORE(vdd_core), .VSS(vss), .en(en[5]),  .trim(trim), .clk(), .clk_core(osc_clk_core[5]));
  busro_osc #(.PARAMS("tables/ss_cold_slow.txt"))     osc_ss_cold_slow     (.VDD(vdd[6]),  .VDD_CORE(vdd_core), .VSS(vss), .en(en[6]),  .trim(trim), .clk(), .clk_core(osc_clk_core[6]));
  busro_osc #(.PARAMS("tables/ff_cold_slow.txt"))     osc_ff_cold_slow     (.VDD(vdd[7]),  .VDD_CORE(vdd_core), .VSS(vss), .en(en[7]),  .trim(trim), .clk(), .clk_core(osc_clk_core[7]));
  busro_osc #(.PARAMS("tables/tt_fast.txt"))          osc_tt_fast          (.VDD(vdd[8]),  .VDD_CORE(vdd_core), .VSS(vss), .en(en[8]),  .trim(trim), .clk(), .clk_core(osc_clk_core[8]));
  busro_osc #(.PARAMS("tables/ss_hot_fast.txt"))      osc_ss_hot_fast      (.VDD(vdd[9]),  .VDD_CORE(vdd_core), .VSS(vss), .en(en[9]),  .trim(trim), .clk(), .clk_core(osc_clk_core[9]));
  busro_osc #(.PARAMS("tables/ss_cold_fast.txt"))     osc_ss_cold_fast     (.VDD(vdd[10]), .VDD_CORE(vdd_core), .VSS(vss), .en(en[10]), .trim(trim), .clk(), .clk_core(osc_clk_core[10]));
  busro_osc #(.PARAMS("tables/ff_cold_fast.txt"))     osc_ff_cold_fast     (.VDD(vdd[11]), .VDD_CORE(vdd_core), .VSS(vss), .en(en[11]), .trim(trim), .clk(), .clk_core(osc_clk_core[11]));
  busro_osc #(.PARAMS("tables/tt_f32_high.txt"))      osc_tt_f32_high      (.VDD(vdd[12]), .VDD_CORE(vdd_core), .VSS(vss), .en(en[12]), .trim(trim), .clk(), .clk_core(osc_clk_core[12]));
  busro_osc #(.PARAMS("tables/tt_f32_near.txt"))      osc_tt_f32_near      (.VDD(vdd[13]), .VDD_CORE(vdd_core), .VSS(vss), .en(en[13]), .trim(trim), .clk(), .clk_core(osc_clk_core[13]));
  busro_osc #(.PARAMS("tables/tt_f0_low.txt"))        osc_tt_f0_low        (.VDD(vdd[14]), .VDD_CORE(vdd_core), .VSS(vss), .en(en[14]), .trim(trim), .clk(), .clk_core(osc_clk_core[14]));
  busro_osc #(.PARAMS("tables/ss_hot_f0_low.txt"))    osc_ss_hot_f0_low    (.VDD(vdd[15]), .VDD_CORE(vdd_core), .VSS(vss), .en(en[15]), .trim(trim), .clk(), .clk_core(osc_clk_core[15]));
  busro_osc #(.PARAMS("tables/ss_cold_f0_low.txt"))   osc_ss_cold_f0_low   (.VDD(vdd[16]), .VDD_CORE(vdd_core), .VSS(vss), .en(en[16]), .trim(trim), .clk(), .clk_core(osc_clk_core[16]));
  busro_osc #(.PARAMS("tables/ff_cold_f0_low.txt"))   osc_ff_cold_f0_low   (.VDD(vdd[17]), .VDD_CORE(vdd_core), .VSS(vss), .en(en[17]), .trim(trim), .clk(), .clk_core(osc_clk_core[17]));
  busro_osc #(.PARAMS("tables/tt_f0_near.txt"))       osc_tt_f0_near       (.VDD(vdd[18]), .VDD_CORE(vdd_core), .VSS(vss), .en(en[18]), .trim(trim), .clk(), .clk_core(osc_clk_core[18]));
  busro_osc #(.PARAMS("tables/ss_hot_f0_near.txt"))   osc_ss_hot_f0_near   (.VDD(vdd[19]), .VDD_CORE(vdd_core), .VSS(vss), .en(en[19]), .trim(trim), .clk(), .clk_core(osc_clk_core[19]));
  busro_osc #(.PARAMS("tables/ss_cold_f0_near.txt"))  osc_ss_cold_f0_near  (.VDD(vdd[20]), .VDD_CORE(vdd_core), .VSS(vss), .en(en[20]), .trim(trim), .clk(), .clk_core(osc_clk_core[20]));
  busro_osc #(.PARAMS("tables/ff_cold_f0_near.txt"))  osc_ff_cold_f0_near  (.VDD(vdd[21]), .VDD_CORE(vdd_core), .VSS(vss), .en(en[21]), .trim(trim), .clk(), .clk_core(osc_clk_core[21]));
  busro_osc #(.PARAMS("tables/tt_f63_high.txt"))      osc_tt_f63_high      (.VDD(vdd[22]), .VDD_CORE(vdd_core), .VSS(vss), .en(en[22]), .trim(trim), .clk(), .clk_core(osc_clk_core[22]));
  busro_osc #(.PARAMS("tables/ss_hot_f63_high.txt"))  osc_ss_hot_f63_high  (.VDD(vdd[23]), .VDD_CORE(vdd_core), .VSS(vss), .en(en[23]), .trim(trim), .clk(), .clk_core(osc_clk_core[23]));
  busro_osc #(.PARAMS("tables/ss_cold_f63_high.txt")) osc_ss_cold_f63_high (.VDD(vdd[24]), .VDD_CORE(vdd_core), .VSS(vss), .en(en[24]), .trim(trim), .clk(), .clk_core(osc_clk_core[24]));
  busro_osc #(.PARAMS("tables/ff_cold_f63_high.txt")) osc_ff_cold_f63_high (.VDD(vdd[25]), .VDD_CORE(vdd_core), .VSS(vss), .en(en[25]), .trim(trim), .clk(), .clk_core(osc_clk_core[25]));

  wire clk_model = osc_clk_core[sel];

  busro_cal dut (
    .clk_core(clk_dut), .clk_ref(clk_ref), .rst_n(rst_n), .en(en_pin), .start(start), .load(load),
    .trim_in(trim_in), .trim(trim), .done(done), .fail(fail)
  );

  // The model, by table
  // Dispatch on the table number
  // Icarus passes no string parameter down an instance array, so every table has its own
  // model instance and these functions pick one.
  function automatic string table_name(input int tbl);
    case (tbl)
      0: return "tt";                  1: return "ss_hot";              2: return "ss_cold";             3: return "ff_cold";
      4: return "tt_slow";             5: return "ss_hot_slow";         6: return "ss_cold_slow";        7: return "ff_cold_slow";
      8: return "tt_fast";             9: return "ss_hot_fast";        10: return "ss_cold_fast";       11: return "ff_cold_fast";
     12: return "tt_f32_high";        13: return "tt_f32_near";        14: return "tt_f0_low";          15: return "ss_hot_f0_low";
     16: return "ss_cold_f0_low";     17: return "ff_cold_f0_low";     18: return "tt_f0_near";         19: return "ss_hot_f0_near";
     20: return "ss_cold_f0_near";    21: return "ff_cold_f0_near";    22: return "tt_f63_high";        23: return "ss_hot_f63_high";
     24: return "ss_cold_f63_high";   25: return "ff_cold_f63_high";
      default: return "none";
    endcase
  endfunction

  function automatic real freq(input int tbl, input int code);
    case (tbl)
      0: return osc_tt.frequency(code);                 1: return osc_ss_hot.frequency(code);
      2: return osc_ss_cold.frequency(code);            3: return osc_ff_cold.frequency(code);
      4: return osc_tt_slow.frequency(code);            5: return osc_ss_hot_slow.frequency(code);
      6: return osc_ss_cold_slow.frequency(code);       7: return osc_ff_cold_slow.frequency(code);
      8: return osc_tt_fast.frequency(code);            9: return osc_ss_hot_fast.frequency(code);
     10: return osc_ss_cold_fast.frequency(code);      11: return osc_ff_cold_fast.frequency(code);
     12: return osc_tt_f32_high.frequency(code);       13: return osc_tt_f32_near.frequency(code);
     14: return osc_tt_f0_low.frequency(code);         15: return osc_ss_hot_f0_low.frequency(code);
     16: return osc_ss_cold_f0_low.frequency(code);    17: return osc_ff_cold_f0_low.frequency(code);
     18: return osc_tt_f0_near.frequency(code);        19: return osc_ss_hot_f0_near.frequency(code);
     20: return osc_ss_cold_f0_near.frequency(code);   21: return osc_ff_cold_f0_near.frequency(code);
     22: return osc_tt_f63_high.frequency(code);       23: return osc_ss_hot_f63_high.frequency(code);
     24: return osc_ss_cold_f63_high.frequency(code);  25: return osc_ff_cold_f63_high.frequency(code);
      default: return 0.0;
    endcase
  endfunction

  // Half period with clk_core high (the discharge half of the model), in seconds
  function automatic real half_high(input int tbl, input int code);
    case (tbl)
      0: return osc_tt.half_discharge(code);                 1: return osc_ss_hot.half_discharge(code);
      2: return osc_ss_cold.half_discharge(code);            3: return osc_ff_cold.half_discharge(code);
      4: return osc_tt_slow.half_discharge(code);            5: return osc_ss_hot_slow.half_discharge(code);
      6: return osc_ss_cold_slow.half_discharge(code);       7: return osc_ff_cold_slow.half_discharge(code);
      8: return osc_tt_fast.half_discharge(code);            9: return osc_ss_hot_fast.half_discharge(code);
     10: return osc_ss_cold_fast.half_discharge(code);      11: return osc_ff_cold_fast.half_discharge(code);
     12: return osc_tt_f32_high.half_discharge(code);       13: return osc_tt_f32_near.half_discharge(code);
     14: return osc_tt_f0_low.half_discharge(code);         15: return osc_ss_hot_f0_low.half_discharge(code);
     16: return osc_ss_cold_f0_low.half_discharge(code);    17: return osc_ff_cold_f0_low.half_discharge(code);
     18: return osc_tt_f0_near.half_discharge(code);        19: return osc_ss_hot_f0_near.half_discharge(code);
     20: return osc_ss_cold_f0_near.half_discharge(code);   21: return osc_ff_cold_f0_near.half_discharge(code);
     22: return osc_tt_f63_high.half_discharge(code);       23: return osc_ss_hot_f63_high.half_discharge(code);
     24: return osc_ss_cold_f63_high.half_discharge(code);  25: return osc_ff_cold_f63_high.half_discharge(code);
      default: return 0.0;
    endcase
  endfunction

  function automatic real table_vdd(input int tbl);
    case (tbl)
      0: return osc_tt.vdd_file;                 1: return osc_ss_hot.vdd_file;
      2: return osc_ss_cold.vdd_file;            3: return osc_ff_cold.vdd_file;
      4: return osc_tt_slow.vdd_file;            5: return osc_ss_hot_slow.vdd_file;
      6: return osc_ss_cold_slow.vdd_file;       7: return osc_ff_cold_slow.vdd_file;
      8: return osc_tt_fast.vdd_file;            9: return osc_ss_hot_fast.vdd_file;
     10: return osc_ss_cold_fast.vdd_file;      11: return osc_ff_cold_fast.vdd_file;
     12: return osc_tt_f32_high.vdd_file;       13: return osc_tt_f32_near.vdd_file;
     14: return osc_tt_f0_low.vdd_file;         15: return osc_ss_hot_f0_low.vdd_file;
     16: return osc_ss_cold_f0_low.vdd_file;    17: return osc_ff_cold_f0_low.vdd_file;
     18: return osc_tt_f0_near.vdd_file;        19: return osc_ss_hot_f0_near.vdd_file;
     20: return osc_ss_cold_f0_near.vdd_file;   21: return osc_ff_cold_f0_near.vdd_file;
     22: return osc_tt_f63_high.vdd_file;       23: return osc_ss_hot_f63_high.vdd_file;
     24: return osc_ss_cold_f63_high.vdd_file;  25: return osc_ff_cold_f63_high.vdd_file;
      default: return 0.0;
    endcase
  endfunction

  function automatic real half_low(input int tbl, input int code);
    return 1.0 / freq(tbl, code) - half_high(tbl, code);
  endfunction

  function automatic real abs_real(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  function automatic real error_hz(input int tbl, input int code);
    return abs_real(freq(tbl, code) - TARGET_HZ);
  endfunction

  // Code nearest 1 MHz on the model
  function automatic int nearest(input int tbl);
    int best = 0;
    for (int code = 1; code < 64; code++)
      if (error_hz(tbl, code) < error_hz(tbl, best)) best = code;
    return best;
  endfunction

  // A code is taken if its error exceeds the nearest one's by at most one count, within 0.8 %
  function automatic bit accepted(input int tbl, input int code);
    return error_hz(tbl, code) <= error_hz(tbl, nearest(tbl)) + COUNT_HZ
           && error_hz(tbl, code) <= WITHIN_HZ;
  endfunction

  // Codes taken, as a list for the log
  function automatic string accepted_list(input int tbl);
    string text;
    int    count = 0;
    text = "none";
    for (int code = 0; code < 64; code++)
      if (accepted(tbl, code)) begin
        if (count == 0) text = $sformatf("%0d", code);
        else            text = $sformatf("%0s %0d", text, code);
        count++;
      end
    return text;
  endfunction

  // Largest distance between a window's count and its mean for a clock of this duty cycle:
  // each of the rising and the falling edges is off by less than one
  function automatic real count_spread(input int tbl, input int code);
    real duty = half_high(tbl, code) * freq(tbl, code);
    return 1.0 + abs_real(1.0 - 2.0 * duty);
  endfunction

  // clk_core cycles enough for a whole calibration, from the fastest code of the table
  function automatic int done_limit(input int tbl);
    real periods = 18.0 * freq(tbl, 0) * REF_PERIOD * 1.0e-9;
    return MAX_WINDOWS * (80 + $rtoi(periods)) + 64;
  endfunction

  // Clock to the DUT
  // clk_core follows the model, except while slow_on asks for the first window to be
  // counted 10 % slow: then the bench takes over at a model edge and draws each half period
  // of the model's code stretched by 1/0.9, and hands back at a model edge that moves the
  // clock at least a quarter period after its own last edge, so no short pulse is made.
  bit  slow_on = 1'b0;
  bit  own_clock = 1'b0;
  real own_last;

  always @(clk_model)
    if (!own_clock) clk_dut = clk_model;

  initial forever begin : stretch
    real half;
    wait (slow_on);
    @(clk_model);
    own_clock = 1'b1;
    clk_dut   = clk_model;
    own_last  = $realtime;
    while (slow_on) begin
      half = (clk_dut ? half_high(sel, trim) : half_low(sel, trim)) / SLOW_FACTOR;
      #(half * 1.0e9);
      clk_dut  = ~clk_dut;
      own_last = $realtime;
    end
    forever begin
      @(clk_model);
      if (clk_model !== clk_dut && $realtime - own_last >= 0.25e9 / freq(sel, trim)) break;
    end
    clk_dut   = clk_model;
    own_clock = 1'b0;
  end

  // Reference clock
  bit  ref_on = 1'b0;
  real ref_start;

  initial forever begin : ref_gen
    int k;
    wait (ref_on);
    for (k = 0; ref_on; k++) begin
      #(ref_start + k * REF_PERIOD - $realtime);
      clk_ref = 1'b1;
      #(ref_start + (k + 0.5) * REF_PERIOD - $realtime);
      clk_ref = 1'b0;
    end
  end

  task automatic ref_begin(input real offset);
    ref_start = $realtime + offset;
    ref_on    = 1'b1;
  endtask

  // Stop the reference and hold it where it is
  task automatic ref_stop();
    ref_on = 1'b0;
    disable ref_gen;
  endtask

  // Windows opened and closed, each valid window's count against the model, and the
  // request of the slowed first window
  localparam int LOGGED = 64;
  int  windows = 0;
  int  closed = 0;
  int  rejected = 0;
  int  window_code [LOGGED];
  int  window_count [LOGGED];
  bit  window_rejected [LOGGED];
  int  last_state = ST_IDLE;
  bit  slow_armed = 1'b0;
  bit  slowed_window = 1'b0;
  int  failures = 0;
  int  checks = 0;
  int  case_failures = 0;
  int  cases = 0;
  int  missed_cases = 0;
  string case_name = "";

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      case_failures++;
      $display("  miss in %0s: %0s", case_name, what);
    end
  endtask

  always @(negedge clk_dut) begin : watch
    int  state;
    real expected, spread;
    state = int'(dut.state);
    if (state == ST_COUNTING && last_state != ST_COUNTING) begin
      windows++;
      slowed_window = slow_on;
    end
    if (state == ST_DECIDE) begin
      expected = freq(sel, dut.trim) / COUNT_HZ * (slowed_window ? SLOW_FACTOR : 1.0);
      spread   = count_spread(sel, dut.trim) + 0.01;
      if (expected > 4095.0) expected = 4095.0;
      if (closed < LOGGED) begin
        window_code[closed]     = dut.trim;
        window_count[closed]    = dut.edge_count;
        window_rejected[closed] = dut.rejected;
      end
      closed++;
      if (dut.rejected)
        rejected++;
      else
        check(abs_real(dut.edge_count - expected) <= spread,
              $sformatf("window %0d at code %0d counted %0d, the model gives %.2f (within %.2f)",
                        closed, dut.trim, dut.edge_count, expected, spread));
      if (slow_on) begin
        slow_on    = 1'b0;
        slow_armed = 1'b0;
      end
    end
    if (slow_armed && !slow_on && state == ST_SETTLING && windows == 0)
      slow_on = 1'b1;
    last_state = state;
  end

  // Bounded waits: a count of clk_core cycles, then -1 if the level never came
  task automatic wait_done(input logic level, input int limit, output int taken);
    taken = 0;
    while (done !== level && taken < limit) begin
      @(negedge clk_dut);
      taken++;
    end
    if (done !== level) taken = -1;
  endtask

  task automatic wait_closed(input int count, input int limit, output int taken);
    taken = 0;
    while (closed < count && taken < limit) begin
      @(negedge clk_dut);
      taken++;
    end
    if (closed < count) taken = -1;
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(negedge clk_dut);
  endtask

  // Reset with the table chosen, then release; the reference starts after the offset
  // unless it is held low
  task automatic begin_case(input string name, input int tbl, input bit ref_runs,
                            input real ref_offset, input bit load_level, input logic [5:0] code_in);
    case_name     = name;
    case_failures = 0;
    cases++;
    rst_n = 1'b0;
    ref_stop();
    clk_ref = 1'b0;
    slow_on = 1'b0;
    slow_armed = 1'b0;
    start = 1'b0;
    load = load_level;
    trim_in = code_in;
    sel = tbl;
    en_pin = 1'b1;
    #(20 * 1000.0);
    windows = 0;
    closed = 0;
    rejected = 0;
    rst_n = 1'b1;
    if (ref_runs) ref_begin(ref_offset);
  endtask

  task automatic end_case(input string result);
    if (case_failures != 0) missed_cases++;
    $display("%0s %0s: %0s", (case_failures == 0) ? "PASS" : "MISS", case_name, result);
  endtask

  function automatic string outputs();
    return $sformatf("trim %0d, done %b, fail %b, %0d windows", trim, done, fail, windows);
  endfunction

  // Checks of a finished calibration that should hit the nearest code
  task automatic check_calibrated(input int tbl, input int taken, input int limit);
    int best = nearest(tbl);
    check(taken >= 0, $sformatf("done did not rise within %0d clk_core cycles", limit));
    check(done === 1'b1, $sformatf("done %b, expected 1", done));
    check(fail === 1'b0, $sformatf("fail %b, expected 0", fail));
    check(!$isunknown(trim) && accepted(tbl, trim),
          $sformatf("trim %0d is %.0f Hz off 1 MHz; the nearest code %0d is %.0f Hz off, and taken codes are %0s",
                    trim, $isunknown(trim) ? -1.0 : freq(tbl, trim) - TARGET_HZ, best,
                    freq(tbl, best) - TARGET_HZ, accepted_list(tbl)));
    check(!$isunknown(trim) && error_hz(tbl, trim) <= WITHIN_HZ,
          $sformatf("f(trim) is %.0f Hz off 1 MHz, more than 0.8 %%",
                    $isunknown(trim) ? -1.0 : freq(tbl, trim) - TARGET_HZ));
    check(windows <= MAX_WINDOWS, $sformatf("%0d windows, at most %0d", windows, MAX_WINDOWS));
  endtask

  // Checks of a run that should give up, with the reset code after a lost reference
  task automatic check_failed(input int taken, input int limit, input logic [5:0] code);
    check(taken >= 0, $sformatf("done did not rise within %0d clk_core cycles", limit));
    check(done === 1'b1, $sformatf("done %b, expected 1", done));
    check(fail === 1'b1, $sformatf("fail %b, expected 1", fail));
    check(trim === code, $sformatf("trim %0d, expected %0d", trim, code));
    check(windows <= MAX_WINDOWS, $sformatf("%0d windows, at most %0d", windows, MAX_WINDOWS));
  endtask

  function automatic string expect_text(input int tbl);
    int best = nearest(tbl);
    return $sformatf("expected done 1, fail 0, trim in {%0s} (nearest %0d at %.0f Hz off)",
                     accepted_list(tbl), best, freq(tbl, best) - TARGET_HZ);
  endfunction

  // The search at a corner with one reference phase, kept for the disturbed runs
  int search_trim [CORNERS][PHASES];

  task automatic case_search(input int tbl, input int phase);
    int taken, limit = done_limit(tbl);
    begin_case($sformatf("search %0s phase %0d", table_name(tbl), phase), tbl, 1'b1,
               phase * PHASE_STEP, 1'b0, 6'd0);
    wait_done(1'b1, limit, taken);
    check_calibrated(tbl, taken, limit);
    search_trim[tbl][phase] = trim;
    end_case({outputs(), "; ", expect_text(tbl)});
  endtask

  // The reference held low, or high, from reset: the 1024-cycle time-out
  task automatic case_ref_held(input int tbl, input logic level);
    int taken, limit = TIMEOUT + 64;
    begin_case($sformatf("clk_ref held %0s from reset, %0s", level ? "high" : "low", table_name(tbl)),
               tbl, 1'b0, 0.0, 1'b0, 6'd0);
    clk_ref = level;
    wait_done(1'b1, limit, taken);
    check_failed(taken, limit, RESET_CODE);
    check(taken >= TIMEOUT && taken <= TIMEOUT + 16,
          $sformatf("done after %0d clk_core cycles from release, expected %0d to %0d",
                    taken, TIMEOUT, TIMEOUT + 16));
    check(windows == 0, $sformatf("%0d windows opened without a reference", windows));
    end_case($sformatf("%0s after %0d cycles; expected done 1, fail 1, trim 24 after %0d to %0d cycles",
                       outputs(), taken, TIMEOUT, TIMEOUT + 16));
  endtask

  // The reference stops after the third window and holds its level
  task automatic case_ref_stops(input int tbl);
    int taken, limit = done_limit(tbl);
    logic level;
    begin_case($sformatf("clk_ref stops after window 3, %0s", table_name(tbl)), tbl, 1'b1,
               3.0 * PHASE_STEP, 1'b0, 6'd0);
    wait_closed(3, limit, taken);
    check(taken >= 0, $sformatf("window 3 did not close within %0d clk_core cycles", limit));
    ref_stop();
    level = clk_ref;
    wait_done(1'b1, TIMEOUT + 64, taken);
    check_failed(taken, TIMEOUT + 64, RESET_CODE);
    check(taken >= TIMEOUT - 16 && taken <= TIMEOUT + 16,
          $sformatf("done %0d clk_core cycles after the stop, expected %0d to %0d",
                    taken, TIMEOUT - 16, TIMEOUT + 16));
    check(closed == 3, $sformatf("%0d windows closed, expected 3", closed));
    end_case($sformatf("%0s, clk_ref held %b, done %0d cycles after the stop; expected done 1, fail 1, trim 24",
                       outputs(), level, taken));
  endtask

  // The first window counted 10 % slow
  // Without a change of the first (MSB) decision the result is the nearest code. With it, the
  // search runs below 32 on a clock that is fast there, brackets 31 and 32, keeps 32, and
  // fails unless 16 N of code 32 is within 140 of 15625. Where a count lies within its spread
  // of a decision, either outcome is taken.
  task automatic case_slow_first(input int tbl, input bit turns);
    int  taken, limit = done_limit(tbl);
    real n32 = freq(tbl, 32) / COUNT_HZ;
    real n32_slow = SLOW_FACTOR * n32;
    real spread = count_spread(tbl, 32);
    bit  fast = n32 > TARGET_N, fast_slow = n32_slow > TARGET_N;
    bit  unsure_msb = abs_real(n32_slow - TARGET_N) < spread;
    bit  take_normal, take_fail, take_32;
    real err32 = abs_real(n32 - TARGET_N), limit32 = TOLERANCE / 16.0;
    bit  normal_ok, fail_ok, code32_ok;
    string want;

    take_normal = (fast == fast_slow) || unsure_msb;
    take_fail   = (fast != fast_slow || unsure_msb) && err32 > limit32 - spread;
    take_32     = (fast != fast_slow || unsure_msb) && err32 < limit32 + spread;
    want = "expected";
    if (take_normal) want = {want, " done 1, fail 0, trim in {", accepted_list(tbl), "}"};
    if (take_fail)   want = {want, take_normal ? " or" : "", " done 1, fail 1, trim 32"};
    if (take_32)     want = {want, (take_normal || take_fail) ? " or" : "", " done 1, fail 0, trim 32"};

    begin_case($sformatf("first window 10 %% slow, %0s", table_name(tbl)), tbl, 1'b1,
               5.0 * PHASE_STEP, 1'b0, 6'd0);
    if (turns)
      check(fast != fast_slow && !unsure_msb,
            $sformatf("table %0s does not turn the first decision: f(32) is %.1f counts, slowed %.1f",
                      table_name(tbl), n32, n32_slow));
    slow_armed = 1'b1;
    wait_done(1'b1, limit, taken);
    check(taken >= 0, $sformatf("done did not rise within %0d clk_core cycles", limit));
    check(done === 1'b1, $sformatf("done %b, expected 1", done));
    normal_ok = fail === 1'b0 && !$isunknown(trim) && accepted(tbl, trim);
    fail_ok   = fail === 1'b1 && trim === 6'd32;
    code32_ok = fail === 1'b0 && trim === 6'd32;
    check((take_normal && normal_ok) || (take_fail && fail_ok) || (take_32 && code32_ok),
          $sformatf("trim %0d with fail %b; %0s", trim, fail, want));
    check(windows <= MAX_WINDOWS, $sformatf("%0d windows, at most %0d", windows, MAX_WINDOWS));
    end_case($sformatf("%0s; f(32) is %.0f counts against %.1f, slowed %.1f; %0s",
                       outputs(), n32, TARGET_N, n32_slow, want));
  endtask

  // A stored code loaded at reset release
  task automatic case_load_at_reset(input int tbl, input logic [5:0] code);
    int taken;
    begin_case($sformatf("load %0d at reset release, %0s", code, table_name(tbl)), tbl, 1'b1,
               0.0, 1'b1, code);
    wait_done(1'b1, 64, taken);
    check(taken >= 0, "done did not rise within 64 clk_core cycles");
    check(done === 1'b1, $sformatf("done %b, expected 1", done));
    check(fail === 1'b0, $sformatf("fail %b, expected 0", fail));
    check(trim === code, $sformatf("trim %0d, expected %0d", trim, code));
    check(windows == 0, $sformatf("%0d windows, expected none", windows));
    end_case($sformatf("%0s; expected trim %0d, done 1, fail 0, no window", outputs(), code));
    load = 1'b0;
  endtask

  // A second start after a finished calibration, then a stored code loaded at a start edge
  task automatic case_second_start(input int tbl, input logic [5:0] code);
    int taken, fell, limit = done_limit(tbl);
    logic [5:0] first;
    begin_case($sformatf("second start, %0s", table_name(tbl)), tbl, 1'b1, 6.0 * PHASE_STEP,
               1'b0, 6'd0);
    wait_done(1'b1, limit, taken);
    check_calibrated(tbl, taken, limit);
    first = trim;
    wait_cycles(200);
    windows = 0;
    closed = 0;
    start = 1'b1;
    wait_done(1'b0, 16, fell);
    check(fell >= 0, "done did not fall within 16 clk_core cycles of the start edge");
    wait_cycles(8);
    start = 1'b0;
    wait_done(1'b1, limit, taken);
    check_calibrated(tbl, taken, limit);
    check(trim === first, $sformatf("trim %0d on the second run, %0d on the first", trim, first));
    end_case($sformatf("first trim %0d, second %0s, done fell %0d cycles after start; expected the same trim, done falling",
                       first, outputs(), fell));

    case_name = $sformatf("load %0d at a start edge, %0s", code, table_name(tbl));
    case_failures = 0;
    cases++;
    wait_cycles(200);
    windows = 0;
    closed = 0;
    load = 1'b1;
    trim_in = code;
    wait_cycles(4);
    start = 1'b1;
    wait_done(1'b0, 16, fell);
    check(fell >= 0, "done did not fall within 16 clk_core cycles of the start edge");
    wait_cycles(8);
    start = 1'b0;
    wait_done(1'b1, 64, taken);
    check(taken >= 0, "done did not rise within 64 clk_core cycles");
    check(done === 1'b1, $sformatf("done %b, expected 1", done));
    check(fail === 1'b0, $sformatf("fail %b, expected 0", fail));
    check(trim === code, $sformatf("trim %0d, expected %0d", trim, code));
    check(windows == 0, $sformatf("%0d windows, expected none", windows));
    end_case($sformatf("%0s; expected trim %0d, done 1, fail 0, no window", outputs(), code));
    load = 1'b0;
  endtask

  // A start edge while a calibration runs is ignored: start edges in the settling wait, in
  // the wait for a reference edge and in a counting window make one run of at most 8
  // windows, and no run after it
  task automatic pulse_start_in(input int state, input string name, input int limit);
    int taken = 0;
    while (int'(dut.state) != state && taken < limit) begin
      @(negedge clk_dut);
      taken++;
    end
    check(int'(dut.state) == state, $sformatf("the calibration did not reach %0s within %0d clk_core cycles",
                                              name, limit));
    start = 1'b1;
    wait_cycles(4);
    $display("  start edge with the calibration in %0s, after %0d windows", name, windows);
    wait_cycles(4);
    start = 1'b0;
    wait_cycles(4);
  endtask

  task automatic case_start_during_run(input int tbl);
    int taken, limit = done_limit(tbl);
    begin_case($sformatf("start during a run, %0s", table_name(tbl)), tbl, 1'b1,
               2.0 * PHASE_STEP, 1'b0, 6'd0);
    wait_closed(1, limit, taken);
    check(taken >= 0, $sformatf("window 1 did not close within %0d clk_core cycles", limit));
    pulse_start_in(ST_SETTLING, "the settling wait", limit);
    pulse_start_in(ST_ALIGN, "the wait for a reference edge", limit);
    pulse_start_in(ST_COUNTING, "a counting window", limit);
    wait_done(1'b1, limit, taken);
    check_calibrated(tbl, taken, limit);
    wait_cycles(done_limit(tbl) / 4);
    check(done === 1'b1, "done fell after the run: a start edge was kept");
    check(windows <= MAX_WINDOWS, $sformatf("%0d windows in all, at most %0d", windows, MAX_WINDOWS));
    end_case($sformatf("%0s; %0s, no second run", outputs(), expect_text(tbl)));
  endtask

  // A target out of reach: a table made too slow or too fast
  task automatic case_out_of_reach(input int tbl);
    int  taken, limit = done_limit(tbl);
    bit  slow = tbl < FAST;
    int  edge_code = slow ? 0 : 63;
    int  next_code = slow ? 1 : 62;
    real miss = slow ? TARGET_HZ - freq(tbl, 0) : freq(tbl, 63) - TARGET_HZ;
    real step = abs_real(freq(tbl, edge_code) - freq(tbl, next_code));
    begin_case($sformatf("out of reach, %0s", table_name(tbl)), tbl, 1'b1, 7.0 * PHASE_STEP,
               1'b0, 6'd0);
    check(miss > step + 2.0 * COUNT_HZ,
          $sformatf("table %0s is not out of reach: code %0d is %.0f Hz %0s, one step is %.0f Hz",
                    table_name(tbl), edge_code, miss, slow ? "slow" : "fast", step));
    wait_done(1'b1, limit, taken);
    check_failed(taken, limit, edge_code);
    end_case($sformatf("%0s; code %0d %.0f Hz %0s against a step of %.0f Hz; expected done 1, fail 1, trim %0d",
                       outputs(), edge_code, miss, slow ? "slow" : "fast", step, edge_code));
  endtask

  // Reset in the middle of a calibration, and again after the new calibration and after a
  // failure: the outputs fall at once, with no clk_core edge between
  int clk_edges = 0;
  always @(clk_dut) clk_edges++;

  task automatic assert_reset_now(input string when);
    int edges;
    logic [5:0] trim_before = trim;
    logic done_before = done, fail_before = fail;
    @(posedge clk_dut);
    #(0.25e9 / freq(sel, trim));
    edges = clk_edges;
    rst_n = 1'b0;
    #1.0;
    check(trim === RESET_CODE && done === 1'b0 && fail === 1'b0,
          $sformatf("1 ns after reset %0s: trim %0d, done %b, fail %b, expected 24, 0, 0",
                    when, trim, done, fail));
    check(clk_edges == edges, $sformatf("a clk_core edge came between reset %0s and the check", when));
    $display("  reset %0s: trim %0d, done %b, fail %b before; trim %0d, done %b, fail %b 1 ns after",
             when, trim_before, done_before, fail_before, trim, done, fail);
  endtask

  task automatic case_reset_midway(input int tbl);
    int taken, limit = done_limit(tbl);
    begin_case($sformatf("reset during a calibration, %0s", table_name(tbl)), tbl, 1'b1,
               4.0 * PHASE_STEP, 1'b0, 6'd0);
    wait_closed(1, limit, taken);
    check(taken >= 0, $sformatf("window 1 did not close within %0d clk_core cycles", limit));
    taken = 0;
    while (windows < 2 && taken < limit) begin
      @(negedge clk_dut);
      taken++;
    end
    wait_cycles(100);
    check(int'(dut.state) == ST_COUNTING, "the second window is not counting when reset comes");
    assert_reset_now("in window 2");
    #(20 * 1000.0);
    windows = 0;
    closed = 0;
    rst_n = 1'b1;
    wait_done(1'b1, limit, taken);
    check_calibrated(tbl, taken, limit);
    end_case($sformatf("after release %0s; %0s", outputs(), expect_text(tbl)));

    case_name = $sformatf("reset after a calibration, %0s", table_name(tbl));
    case_failures = 0;
    cases++;
    wait_cycles(100);
    assert_reset_now("after done");
    end_case("expected trim 24, done 0, fail 0 at once");
  endtask

  task automatic case_reset_after_fail(input int tbl);
    case_ref_held(tbl, 1'b0);
    case_name = $sformatf("reset after a failed calibration, %0s", table_name(tbl));
    case_failures = 0;
    cases++;
    check(done === 1'b1 && fail === 1'b1, "the run before did not end with done and fail");
    wait_cycles(100);
    assert_reset_now("after fail");
    end_case("expected trim 24, done 0, fail 0 at once");
  endtask

  // Count of the last valid window at a code, or -1
  function automatic int last_count(input int code);
    for (int k = ((closed < LOGGED) ? closed : LOGGED) - 1; k >= 0; k--)
      if (!window_rejected[k] && window_code[k] == code) return window_count[k];
    return -1;
  endfunction

  function automatic int count_error(input int count);
    return (16 * count > 15625) ? 16 * count - 15625 : 15625 - 16 * count;
  endfunction

  // Code of the valid window nearest the target, the first on a tie, or the reset code
  function automatic int best_logged();
    int best = RESET_CODE, error = 0;
    bit found = 1'b0;
    for (int k = 0; k < closed && k < LOGGED; k++)
      if (!window_rejected[k] && (!found || count_error(window_count[k]) < error)) begin
        best  = window_code[k];
        error = count_error(window_count[k]);
        found = 1'b1;
      end
    return best;
  endfunction

  // Code 0 or 63 just outside or just inside 1 %
  // The search ends at the end code and keeps it. fail follows |16 N - 15625| > 140 on the
  // count of its last window, and the model's count with its spread tells which results
  // are possible at all.
  task automatic case_edge(input int tbl, input int phase);
    int  taken, count, limit = done_limit(tbl);
    int  edge_code = (tbl < F63_HIGH) ? 0 : 63;
    real scaled = 16.0 * freq(tbl, edge_code) / COUNT_HZ;
    real margin = 16.0 * count_spread(tbl, edge_code);
    bit  may_fail = abs_real(scaled - 15625.0) > TOLERANCE - margin;
    bit  may_pass = abs_real(scaled - 15625.0) < TOLERANCE + margin;
    bit  want_fail;
    begin_case($sformatf("edge %0s phase %0d", table_name(tbl), phase), tbl, 1'b1,
               phase * PHASE_STEP, 1'b0, 6'd0);
    wait_done(1'b1, limit, taken);
    count = last_count(edge_code);
    want_fail = count_error(count) > TOLERANCE;
    check(taken >= 0, $sformatf("done did not rise within %0d clk_core cycles", limit));
    check(done === 1'b1, $sformatf("done %b, expected 1", done));
    check(trim === edge_code, $sformatf("trim %0d, expected %0d", trim, edge_code));
    check(count >= 0, $sformatf("no valid window at code %0d", edge_code));
    check(fail === want_fail && (want_fail ? may_fail : may_pass),
          $sformatf("fail %b with 16 N = %0d; the model gives 16 N = %.1f within %.1f", fail,
                    16 * count, scaled, margin));
    check(windows <= MAX_WINDOWS, $sformatf("%0d windows, at most %0d", windows, MAX_WINDOWS));
    end_case($sformatf("%0s; code %0d at %.0f Hz, 16 N = %0d, %0d off; expected trim %0d, fail %b by the rule (the model allows%0s%0s)",
                       outputs(), edge_code, freq(tbl, edge_code), 16 * count, count_error(count),
                       edge_code, want_fail, may_fail ? " fail" : "", may_pass ? " pass" : ""));
  endtask

  // Wait for a window to open, bounded by clk_core cycles
  task automatic wait_window(input int window, input int limit);
    int taken = 0;
    while (!(windows == window && int'(dut.state) == ST_COUNTING) && taken < limit) begin
      @(negedge clk_dut);
      taken++;
    end
    check(windows == window, $sformatf("window %0d did not open within %0d clk_core cycles",
                                       window, limit));
  endtask

  // Checks of a run that measured its disturbed windows again and kept the undisturbed code
  // A window measured again starts at another reference phase, so its count can round the
  // other way. The neighbour of the undisturbed code is therefore also accepted where the
  // two lie within two counts (0.2 %) of the same distance from 1 MHz.
  task automatic check_remeasured(input int phase, input int taken, input int limit,
                                  input int disturbed);
    int  kept = search_trim[0][phase];
    real kept_error = abs_real(freq(0, kept) / 1.0e6 - 1.0);
    real error = abs_real(freq(0, trim) / 1.0e6 - 1.0);
    bit  tie = (int'(trim) == kept + 1 || int'(trim) + 1 == kept) && error <= kept_error + 2.0 / 976.5625;
    check(taken >= 0, $sformatf("done did not rise within %0d clk_core cycles", limit));
    check(done === 1'b1 && fail === 1'b0, $sformatf("done %b, fail %b, expected 1 and 0", done, fail));
    check(trim === kept || tie,
          $sformatf("trim %0d, the undisturbed run kept %0d", trim, kept));
    check(rejected == ((disturbed > 0) ? 1 : 0) && (disturbed == 0 || window_rejected[disturbed - 1]),
          $sformatf("%0d windows rejected, expected %0s", rejected,
                    (disturbed > 0) ? $sformatf("window %0d only", disturbed) : $sformatf("none")));
    check(windows == MAX_WINDOWS + rejected, $sformatf("%0d windows, expected %0d", windows,
                                                       MAX_WINDOWS + rejected));
  endtask

  // en low inside one window, at a phase swept with the window and the width
  task automatic case_en_pulse(input int width_index, input int window);
    real widths [4] = '{500.0, 1000.0, 2000.0, 4000.0};
    int  taken, phase = (window + width_index) % PHASES, limit = 2 * done_limit(0);
    real offset = ((3 * window + 5 * width_index) % 8 + 0.5) / 8.0 * 15.0 * REF_PERIOD
                  + (97.0 * (window + 3 * width_index)) % 1000.0;
    begin_case($sformatf("en low %.1f us in window %0d, tt phase %0d", widths[width_index] / 1000.0,
                         window, phase), 0, 1'b1, phase * PHASE_STEP, 1'b0, 6'd0);
    wait_window(window, limit);
    #(offset);
    en_pin = 1'b0;
    #(widths[width_index]);
    en_pin = 1'b1;
    wait_done(1'b1, limit, taken);
    check_remeasured(phase, taken, limit, window);
    end_case($sformatf("%0s, %0d rejected, en fell %.1f us into the window; expected window %0d measured again and trim %0d or a neighbour as near",
                       outputs(), rejected, offset / 1000.0, window, search_trim[0][phase]));
  endtask

  // A 100 ns pulse on clk_ref in its low half, across a rising clk_core edge in even windows,
  // which the synchroniser takes as a reference edge, and across a falling one in odd windows,
  // which it never samples
  task automatic case_ref_glitch(input int window);
    int  taken, phase = window % PHASES, limit = 2 * done_limit(0);
    bit  seen = window % 2 == 0;
    real period;
    string want;
    begin_case($sformatf("clk_ref pulse in window %0d, tt phase %0d", window, phase), 0, 1'b1,
               phase * PHASE_STEP, 1'b0, 6'd0);
    wait_window(window, limit);
    repeat (2 + window) @(negedge clk_ref);
    #((0.2 + 0.07 * window) * REF_PERIOD / 2.0);
    if (seen) @(posedge clk_dut);
    else      @(negedge clk_dut);
    period = 1.0e9 / freq(sel, trim);
    #(period - 50.0);
    clk_ref = 1'b1;
    #100.0;
    clk_ref = 1'b0;
    wait_done(1'b1, limit, taken);
    check_remeasured(phase, taken, limit, seen ? window : 0);
    if (seen) want = $sformatf("window %0d measured again", window);
    else      want = "no window rejected";
    end_case($sformatf("%0s, %0d rejected; expected %0s and trim %0d or a neighbour as near", outputs(), rejected, want,
                       search_trim[0][phase]));
  endtask

  // en low for longer than a window, then high again
  task automatic case_en_long();
    int  taken, phase = 3, window = 3, limit = 2 * done_limit(0);
    real width = 20.0 * REF_PERIOD;
    begin_case($sformatf("en low %.0f us from window %0d, tt phase %0d", width / 1000.0, window,
                         phase), 0, 1'b1, phase * PHASE_STEP, 1'b0, 6'd0);
    wait_window(window, limit);
    #(3.3 * REF_PERIOD);
    en_pin = 1'b0;
    #(width);
    en_pin = 1'b1;
    wait_done(1'b1, limit, taken);
    check_remeasured(phase, taken, limit, window);
    end_case($sformatf("%0s, %0d rejected; expected window %0d measured again and trim %0d or a neighbour as near",
                       outputs(), rejected, window, search_trim[0][phase]));
  endtask

  // en low in three windows in a row: the run gives up with the nearest valid code, or the
  // reset code when no window was valid
  task automatic case_en_three(input int window);
    int taken, best, phase = 5, limit = 2 * done_limit(0);
    string kept;
    begin_case($sformatf("en low in windows %0d to %0d, tt phase %0d", window, window + 2, phase),
               0, 1'b1, phase * PHASE_STEP, 1'b0, 6'd0);
    for (int k = window; k < window + 3; k++) begin
      wait_window(k, limit);
      #((4.5 + k) * REF_PERIOD);
      en_pin = 1'b0;
      #(2000.0);
      en_pin = 1'b1;
    end
    wait_done(1'b1, limit, taken);
    best = best_logged();
    kept = "no valid window";
    for (int k = 0; k < window - 1; k++)
      if (k == 0) kept = $sformatf("nearest of codes %0d", window_code[k]);
      else        kept = $sformatf("%0s %0d", kept, window_code[k]);    check_failed(taken, limit, best);
    check(rejected == 3 && windows == window + 2,
          $sformatf("%0d windows, %0d rejected, expected %0d and 3", windows, rejected, window + 2));
    end_case($sformatf("%0s, %0d rejected; expected done 1, fail 1, trim %0d (%0s)", outputs(),
                       rejected, best, kept));
  endtask

  // A code for the load cases, neither the nearest code nor the reset code
  function automatic logic [5:0] load_code(input int tbl, input int which);
    logic [5:0] codes [4] = '{6'd37, 6'd9, 6'd50, 6'd3};
    int k = which;
    while (codes[k % 4] == nearest(tbl) || codes[k % 4] == RESET_CODE) k++;
    return codes[k % 4];
  endfunction

  // Hang guard, as a count of reference periods of simulated time
  initial begin
    #(65536.0 * REF_PERIOD);
    $display("  miss in %0s: the bench ran past 65536 reference periods", case_name);
    failures++;
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #1.0;
    for (int tbl = 0; tbl < TABLES; tbl++) vdd[tbl] = table_vdd(tbl);
    $display("busro_cal bench: nearest codes on the model:");
    for (int tbl = 0; tbl < TABLES; tbl++)
      $display("  %0s: code %0d at %.0f Hz, taken codes {%0s}, f(0) %.0f Hz, f(32) %.0f Hz, f(63) %.0f Hz",
               table_name(tbl), nearest(tbl), freq(tbl, nearest(tbl)), accepted_list(tbl),
               freq(tbl, 0), freq(tbl, 32), freq(tbl, 63));

    for (int tbl = 0; tbl < CORNERS; tbl++)
      for (int phase = 0; phase < PHASES; phase++)
        case_search(tbl, phase);
    case_ref_held(0, 1'b0);
    case_ref_held(0, 1'b1);
    case_reset_after_fail(3);
    for (int tbl = 0; tbl < CORNERS; tbl++)
      case_ref_stops(tbl);
    for (int tbl = 0; tbl < CORNERS; tbl++)
      case_slow_first(tbl, 1'b0);
    case_slow_first(F32_HIGH, 1'b1);
    case_slow_first(F32_NEAR, 1'b1);
    case_load_at_reset(0, load_code(0, 0));
    case_load_at_reset(3, load_code(3, 1));
    case_second_start(0, load_code(0, 0));
    case_second_start(1, load_code(1, 2));
    case_start_during_run(2);
    for (int tbl = SLOW; tbl < F32_HIGH; tbl++)
      case_out_of_reach(tbl);
    case_reset_midway(0);
    case_reset_midway(3);
    for (int tbl = F0_LOW; tbl < TABLES; tbl++)
      for (int phase = 0; phase < PHASES; phase++)
        case_edge(tbl, phase);
    for (int width = 0; width < 4; width++)
      for (int window = 1; window <= MAX_WINDOWS; window++)
        case_en_pulse(width, window);
    for (int window = 1; window <= MAX_WINDOWS; window++)
      case_ref_glitch(window);
    case_en_long();
    case_en_three(1);
    case_en_three(5);

    $display("busro_cal bench: %0d cases, %0d missed; %0d checks", cases, missed_cases, checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
