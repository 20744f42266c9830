// Busro start-up calibration
module busro_cal (
  input  logic       clk_core,
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       en,
  input  logic       start,
  input  logic       load,
  input  logic [5:0] trim_in,
  output logic [5:0] trim,
  output logic       done,
  output logic       fail
);

  localparam logic [5:0]  RESET_CODE   = 6'd24;
  localparam int          SETTLE       = 64;
  localparam int          WINDOW       = 16;
  localparam int          TIMEOUT      = 1024;
  localparam int          REJECTS      = 3;
  // 16 N = 15625 is exactly 1.000 MHz for N edges in 16 periods of 32.768 kHz
  localparam logic [15:0] TARGET       = 16'd15625;
  // 1 % of the target less one count
  localparam logic [15:0] TOLERANCE    = 16'd140;
  localparam logic [11:0] COUNT_MAX    = 12'hfff;

  typedef enum logic [2:0] {IDLE, SETTLING, ALIGN, COUNTING, DECIDE, FINISH} state_t;
  typedef enum logic [1:0] {SEARCH, LOWER, UPPER} phase_t;

  // Reset, asserted at once and released on the clock
  logic reset_meta, reset_n;
  always_ff @(posedge clk_core or negedge rst_n)
    if (!rst_n) {reset_n, reset_meta} <= 2'b00;
    else        {reset_n, reset_meta} <= {reset_meta, 1'b1};

  // Reference samples on both clock edges
  // The falling-edge sample tells in which half period a reference edge fell, which
  // doubles the count resolution. It has half a period to settle before its second stage.
  logic ref_fall_meta;
  always_ff @(negedge clk_core or negedge reset_n)
    if (!reset_n) ref_fall_meta <= 1'b0;
    else          ref_fall_meta <= clk_ref;

  logic ref_rise_meta, ref_rise_sync, ref_rise_last;
  logic ref_fall_sync, ref_fall_aligned;
  always_ff @(posedge clk_core or negedge reset_n)
    if (!reset_n) begin
      {ref_rise_meta, ref_rise_sync, ref_rise_last} <= '0;
      {ref_fall_sync, ref_fall_aligned} <= '0;
    end else begin
      ref_rise_meta    <= clk_ref;
      ref_rise_sync    <= ref_rise_meta;
      ref_rise_last    <= ref_rise_sync;
      ref_fall_sync    <= ref_fall_meta;
      ref_fall_aligned <= ref_fall_sync;
    end

  // Rising reference edge, and whether it came before the falling clock edge
  wire ref_edge       = ref_rise_sync & ~ref_rise_last;
  wire ref_early_half = ref_fall_aligned;

  // Requests from the always-on domain
  logic [1:0] start_sync, load_sync;
  logic       start_last;
  always_ff @(posedge clk_core or negedge reset_n)
    if (!reset_n) begin
      start_sync <= '0;
      load_sync  <= '0;
      start_last <= 1'b0;
    end else begin
      start_sync <= {start_sync[0], start};
      load_sync  <= {load_sync[0], load};
      start_last <= start_sync[1];
    end

  wire start_edge = start_sync[1] & ~start_last;
  wire load_level = load_sync[1];

  // Enable drop flag
  // en low stops clk_core itself, so the flag is set without the clock and read through a
  // synchroniser. Reset sets it too, and the flag is cleared when a window opens.
  wire  en_flag_set_n = en & reset_n;
  logic en_flag, en_flag_clear;
  logic [1:0] en_flag_sync;
  always_ff @(posedge clk_core or negedge en_flag_set_n)
    if (!en_flag_set_n)    en_flag <= 1'b1;
    else if (en_flag_clear) en_flag <= 1'b0;

  always_ff @(posedge clk_core or negedge reset_n)
    if (!reset_n) en_flag_sync <= '0;
    else          en_flag_sync <= {en_flag_sync[0], en_flag};

  // Calibration state
  state_t      state;
  phase_t      phase;
  logic        pending;
  logic [1:0]  wake;
  logic [2:0]  bit_index;
  logic [5:0]  code;
  logic [6:0]  settle_count;
  logic [4:0]  period_count;
  logic [10:0] timeout_count;
  logic [11:0] edge_count;
  logic [11:0] lower_count, upper_count;
  logic [5:0]  lower_code, upper_code;
  logic [7:0]  cycle_count, cycles_min, cycles_max;
  logic [1:0]  reject_count;
  logic        best_valid;
  logic [11:0] best_count;
  logic [5:0]  best_code;

  // Count plus the next two edges, held at full scale
  function automatic logic [11:0] add_saturated(input logic [11:0] count, input logic [1:0] step);
    logic [12:0] sum;
    sum = {1'b0, count} + 13'(step);
    return sum[12] ? COUNT_MAX : sum[11:0];
  endfunction

  // Distance of a count from the target, in sixteenths of an edge
  function automatic logic [15:0] error_of(input logic [11:0] count);
    logic [15:0] scaled;
    scaled = {count, 4'b0000};
    return (scaled > TARGET) ? scaled - TARGET : TARGET - scaled;
  endfunction

  // Search step, keeping the trial bit while the clock is still fast
  wire       fast      = {edge_count, 4'b0000} > TARGET;
  wire [5:0] kept_code = fast ? code : code & ~(6'd1 << bit_index);

  // Choice between the bracketing codes
  wire [15:0] lower_error = error_of(lower_count);
  wire [15:0] upper_error = error_of(upper_count);
  wire        take_upper  = upper_error < lower_error;
  wire [15:0] kept_error  = take_upper ? upper_error : lower_error;
  wire [5:0]  nearer_code = take_upper ? upper_code : lower_code;

  // Window checks: en dropped, or reference periods more than one cycle apart
  wire [7:0] period_cycles = (cycle_count == 8'hff) ? cycle_count : cycle_count + 8'd1;
  wire       rejected      = en_flag_sync[1] || cycles_max - cycles_min > 8'd1;

  // Nearest code of the valid windows so far
  wire       better = !best_valid || error_of(edge_count) < error_of(best_count);

  always_ff @(posedge clk_core or negedge reset_n)
    if (!reset_n) begin
      state         <= IDLE;
      phase         <= SEARCH;
      pending       <= 1'b1;
      wake          <= '0;
      bit_index     <= 3'd5;
      code          <= RESET_CODE;
      trim          <= RESET_CODE;
      done          <= 1'b0;
      fail          <= 1'b0;
      settle_count  <= '0;
      period_count  <= '0;
      timeout_count <= '0;
      edge_count    <= '0;
      lower_count   <= '0;
      upper_count   <= '0;
      lower_code    <= '0;
      upper_code    <= '0;
      cycle_count   <= '0;
      cycles_min    <= '0;
      cycles_max    <= '0;
      reject_count  <= '0;
      best_valid    <= 1'b0;
      best_count    <= '0;
      best_code     <= RESET_CODE;
      en_flag_clear <= 1'b0;
    end else begin
      en_flag_clear <= 1'b0;

      // Reference watchdog, cleared by every reference edge
      if (ref_edge || state == IDLE || state == FINISH)
        timeout_count <= '0;
      else
        timeout_count <= timeout_count + 11'd1;

      case (state)
        // Wait for a request, the first one made by reset itself
        // The request synchronisers need two cycles after reset before load is valid.
        IDLE: begin
          if (wake != 2'd3)
            wake <= wake + 2'd1;
          else if (pending || start_edge) begin
            pending <= 1'b0;
            done    <= 1'b0;
            fail    <= 1'b0;
            if (load_level) begin
              trim  <= trim_in;
              state <= FINISH;
            end else begin
              phase        <= SEARCH;
              bit_index    <= 3'd5;
              reject_count <= '0;
              best_valid   <= 1'b0;
              code         <= 6'b100000;
              trim         <= 6'b100000;
              state        <= SETTLING;
              settle_count <= '0;
            end
          end
        end

        // Let the oscillator settle on its new code
        SETTLING: begin
          settle_count <= settle_count + 7'd1;
          if (settle_count == 7'(SETTLE - 1))
            state <= ALIGN;
        end

        // Open the window on a reference edge
        ALIGN: begin
          if (ref_edge) begin
            edge_count    <= {11'd0, ref_early_half};
            period_count  <= '0;
            cycle_count   <= '0;
            cycles_min    <= 8'hff;
            cycles_max    <= '0;
            en_flag_clear <= 1'b1;
            state         <= COUNTING;
          end
        end

        // Count both clock edges over 16 reference periods
        COUNTING: begin
          // Track the shortest and longest reference period in clk_core cycles
          if (ref_edge) begin
            cycle_count <= '0;
            if (period_cycles < cycles_min) cycles_min <= period_cycles;
            if (period_cycles > cycles_max) cycles_max <= period_cycles;
          end else begin
            cycle_count <= period_cycles;
          end

          if (ref_edge && period_count == 5'(WINDOW - 1)) begin
            edge_count <= add_saturated(edge_count, 2'd2) - {11'd0, ref_early_half};
            state      <= DECIDE;
          end else begin
            edge_count <= add_saturated(edge_count, 2'd2);
            if (ref_edge)
              period_count <= period_count + 5'd1;
          end
        end

        // Take the next search step or the bracketing codes
        DECIDE: begin
          state        <= SETTLING;
          settle_count <= '0;
          reject_count <= rejected ? reject_count + 2'd1 : 2'd0;

          // Keep the nearest code of the valid windows
          if (!rejected && better) begin
            best_valid <= 1'b1;
            best_count <= edge_count;
            best_code  <= trim;
          end

          // Measure a rejected window again, and give up after three in a row
          if (rejected) begin
            if (reject_count == 2'(REJECTS - 1)) begin
              trim  <= best_valid ? best_code : RESET_CODE;
              done  <= 1'b1;
              fail  <= 1'b1;
              phase <= SEARCH;
              state <= FINISH;
            end
          end else begin
            case (phase)
              SEARCH: begin
                // A higher code is a larger resistor and a lower frequency
                if (bit_index != 3'd0) begin
                  bit_index <= bit_index - 3'd1;
                  code      <= kept_code | (6'd1 << (bit_index - 3'd1));
                  trim      <= kept_code | (6'd1 << (bit_index - 3'd1));
                end else begin
                  phase      <= LOWER;
                  lower_code <= (kept_code == 6'd63) ? 6'd62 : kept_code;
                  upper_code <= (kept_code == 6'd63) ? 6'd63 : kept_code + 6'd1;
                  trim       <= (kept_code == 6'd63) ? 6'd62 : kept_code;
                end
              end
              LOWER: begin
                lower_count <= edge_count;
                phase       <= UPPER;
                trim        <= upper_code;
              end
              default: begin
                upper_count <= edge_count;
                state       <= FINISH;
              end
            endcase
          end
        end

        // Keep the nearer code, and flag it when it misses the target by more than 1 %
        FINISH: begin
          if (!done) begin
            done <= 1'b1;
            if (phase == UPPER) begin
              phase <= SEARCH;
              trim  <= nearer_code;
              fail  <= kept_error > TOLERANCE;
            end
          end
          if (start_edge) begin
            state <= IDLE;
            pending <= 1'b1;
          end
        end

        default: state <= IDLE;
      endcase

      // No reference edge for too long
      if (timeout_count == 11'(TIMEOUT - 1) && state != IDLE && state != FINISH) begin
        trim  <= RESET_CODE;
        done  <= 1'b1;
        fail  <= 1'b1;
        phase <= SEARCH;
        state <= FINISH;
      end
    end

endmodule
