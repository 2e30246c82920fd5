// Start-up and relock sequencer: bank search, gain calibration, loop closing and drift steps.
`timescale 1ns / 1ps

module sequencer #(
  parameter int START_CYCLES   = 132,   // 2 us for bias and oscillator
  parameter int PRESET_CYCLES  = 8,     // 121 ns
  parameter int SETTLE_CYCLES  = 132,   // 2 us
  parameter int ACQUIRE_CYCLES = 1320   // 20 us
) (
  input  logic        ctrl_clk,
  input  logic        rst_n,
  input  logic        restart,

  // COUNTER
  output logic        count_start,
  output logic [2:0]  count_length,
  input  logic        count_busy,
  input  logic        count_done,
  input  logic [16:0] count,

  // LOCK DETECTOR
  output logic        window_done,   // a window counted with the loop closed
  input  logic        in_lock,
  input  logic        railed_high,
  input  logic        railed_low,

  // HOST
  input  logic        code_override,
  input  logic [5:0]  override_code,

  // ANALOG
  output logic [5:0]  code,
  output logic        preset,
  output logic [3:0]  psel,          // signed level, 0.575 V + 25 mV a step
  output logic        cp_en,

  // STATUS
  output logic        locked,
  output logic        cal_fail,
  output logic [1:0]  fail_cause,
  output logic [3:0]  state_code,
  output logic [7:0]  relocks,
  output logic [3:0]  level,         // preset level for closing the loop
  output logic [17:0] search_error,  // kept code's 2048-cycle count minus 2048
  output logic [17:0] residual,      // kept code's 16384-cycle count minus 16384
  output logic [17:0] gain_count,    // 65536-cycle count difference across the calibration levels
  output logic [3:0]  gain_code,
  output logic        cal_write
);

  typedef enum logic [3:0] {
    START     = 4'd0,
    SEARCH    = 4'd1,
    FINE_LOW  = 4'd2,
    FINE_HIGH = 4'd3,
    CHOOSE    = 4'd4,
    RECOUNT   = 4'd5,
    CAL_LOW   = 4'd6,
    CAL_HIGH  = 4'd7,
    DIVIDE    = 4'd8,
    CLOSE     = 4'd9,
    SETTLE    = 4'd10,
    CHECK     = 4'd11,
    ACQUIRE   = 4'd12,
    LOCKED    = 4'd13,
    FAILED    = 4'd14
  } state_t;

  localparam logic [1:0] FAIL_SLOW = 2'd1;   // kept code counts low
  localparam logic [1:0] FAIL_FAST = 2'd2;   // kept code counts high
  localparam logic [1:0] FAIL_GAIN = 2'd3;   // no frequency step between the calibration levels

  localparam logic [2:0] WINDOW_256   = 3'd0;
  localparam logic [2:0] WINDOW_1024  = 3'd1;
  localparam logic [2:0] WINDOW_2048  = 3'd2;
  localparam logic [2:0] WINDOW_16384 = 3'd3;
  localparam logic [2:0] WINDOW_65536 = 3'd4;

  localparam logic [3:0] LEVEL_MID = 4'd0;   // 0.575 V

  // A kept code more than four counts off (16.5 MHz) cannot be the nearest of a 20 MHz bank,
  // so the carrier lies outside the bank.
  localparam logic signed [17:0] OFF_COUNTS = 18'sd4;

  state_t      state, previous;
  logic        entry;
  logic [10:0] timer;
  logic [10:0] acquire_time;
  logic        pending;         // a measurement of this state is counting
  logic        window_closed;   // the window in flight was started with the loop closed
  logic [2:0]  bit_index;
  logic        single;          // code given by the host
  logic        have_high;       // k+1 was counted
  logic [16:0] count_low, count_high;
  logic [3:0]  divide_k;

  assign entry = state != previous;

  // COUNTER REQUESTS
  logic measuring, acquiring, closed;

  assign measuring = state == SEARCH || state == FINE_LOW || state == FINE_HIGH || state == RECOUNT ||
                     state == CAL_LOW || state == CAL_HIGH;
  assign acquiring = state == CLOSE || state == SETTLE || state == CHECK || state == ACQUIRE;
  assign closed    = state == SETTLE || state == CHECK || state == ACQUIRE || state == LOCKED;

  always_comb begin
    count_start = !count_busy && !entry &&
                  (closed || (measuring && timer == 11'd0 && !pending));
    case (state)
      SEARCH:              count_length = WINDOW_1024;
      FINE_LOW, FINE_HIGH: count_length = WINDOW_2048;
      RECOUNT:             count_length = WINDOW_16384;
      CAL_LOW, CAL_HIGH:   count_length = WINDOW_65536;
      default:             count_length = WINDOW_256;
    endcase
  end

  logic measured;

  assign measured    = measuring && pending && count_done;
  assign window_done = closed && window_closed && count_done;

  // CHOICE OF K OR K+1
  logic signed [17:0] error_low, error_high, kept_error;
  logic        [17:0] distance_low, distance_high;
  logic               keep_high;
  logic        [5:0]  kept_code;

  assign error_low     = $signed({1'b0, count_low}) - 18'sd2048;
  assign error_high    = $signed({1'b0, count_high}) - 18'sd2048;
  assign distance_low  = error_low[17] ? 18'(-error_low) : 18'(error_low);
  assign distance_high = error_high[17] ? 18'(-error_high) : 18'(error_high);
  assign keep_high     = have_high && distance_high < distance_low;
  assign kept_code     = (have_high && !keep_high) ? code - 6'd1 : code;
  assign kept_error    = keep_high ? error_high : error_low;

  // LOCK POINT ESTIMATE
  // v_est = 0.575 V - e 0.5156 MHz / 170 MHz/V, so the level is round(-33 e / 272), clipped
  // to -3..+3. The steps of |e| at 136 (2j - 1) / 33 are the rounding thresholds.
  logic signed [17:0] recount_error;
  logic        [17:0] recount_distance;
  logic        [31:0] scaled;
  logic        [3:0]  level_step, estimate;

  assign recount_error    = $signed({1'b0, count}) - 18'sd16384;
  assign recount_distance = recount_error[17] ? 18'(-recount_error) : 18'(recount_error);
  assign scaled           = 32'd33 * 32'(recount_distance);

  always_comb begin
    if (scaled >= 32'd680)      level_step = 4'd3;
    else if (scaled >= 32'd408) level_step = 4'd2;
    else if (scaled >= 32'd136) level_step = 4'd1;
    else                        level_step = 4'd0;
  end

  assign estimate = recount_error[17] ? level_step : 4'(-level_step);

  // PUMP CODE
  // k = round((170 MHz/V 500 uA / K_meas - 150 uA) / 50 uA) with K_meas = D 0.12891 MHz / 0.1 V
  // reduces to k + 3 = round(43520 / (33 D)), found by stepping k up one a cycle.
  logic [31:0] bound;

  assign bound = 32'd33 * 32'(gain_count[16:0]) * (32'd2 * 32'(divide_k) + 32'd7);

  // DRIFT STEP
  // A lock point above 0.70 V steps the code down, which raises the frequency at a given
  // voltage. A railed loop at an end code, or on a code held by the host, stays as it is.
  logic step_down, step_up;

  assign step_down = railed_high && code != 6'd0 && !code_override;
  assign step_up   = railed_low && code != 6'd63 && !code_override;

  // SEQUENCE
  always_ff @(posedge ctrl_clk or negedge rst_n)
    if (!rst_n) begin
      state         <= START;
      previous      <= START;
      timer         <= 11'(START_CYCLES);
      acquire_time  <= '0;
      pending       <= 1'b0;
      window_closed <= 1'b0;
      bit_index     <= 3'd5;
      single        <= 1'b0;
      have_high     <= 1'b0;
      count_low     <= '0;
      count_high    <= '0;
      divide_k      <= 4'd0;
      code          <= 6'd32;
      preset        <= 1'b1;
      psel          <= LEVEL_MID;
      cp_en         <= 1'b0;
      cal_fail      <= 1'b0;
      fail_cause    <= 2'd0;
      relocks       <= 8'd0;
      level         <= LEVEL_MID;
      search_error  <= '0;
      residual      <= '0;
      gain_count    <= '0;
      gain_code     <= 4'd7;
      cal_write     <= 1'b0;
    end else begin
      previous  <= state;
      cal_write <= 1'b0;
      if (timer != 11'd0) timer <= timer - 11'd1;
      if (count_start) begin
        pending       <= measuring;
        window_closed <= closed;
      end
      if (measured) pending <= 1'b0;
      if (acquiring) acquire_time <= acquire_time + 11'd1;

      if (restart) begin
        state      <= START;
        cal_fail   <= 1'b0;
        fail_cause <= 2'd0;
      end else if (acquiring && !entry && acquire_time >= 11'(ACQUIRE_CYCLES)) begin
        state <= SEARCH;
      end else begin
        case (state)
          START:
            if (entry) begin
              timer  <= 11'(START_CYCLES);
              preset <= 1'b1;
              psel   <= LEVEL_MID;
              cp_en  <= 1'b0;
            end else if (timer == 11'd0) begin
              state <= SEARCH;
            end

          // SUCCESSIVE APPROXIMATION
          // A bit stays set while the oscillator still counts at or above the target, so the
          // search ends on the highest code that is not too slow.
          SEARCH:
            if (entry) begin
              preset        <= 1'b1;
              psel          <= LEVEL_MID;
              cp_en         <= 1'b0;
              level         <= LEVEL_MID;
              window_closed <= 1'b0;
              pending       <= 1'b0;
              single        <= code_override;
              timer         <= 11'(PRESET_CYCLES);
              if (code_override) begin
                code  <= override_code;
                state <= FINE_LOW;
              end else begin
                code      <= 6'b100000;
                bit_index <= 3'd5;
              end
            end else if (measured) begin
              if (count < 17'd1024) code[bit_index] <= 1'b0;
              if (bit_index == 3'd0) begin
                state <= FINE_LOW;
              end else begin
                code[bit_index - 3'd1] <= 1'b1;
                bit_index              <= bit_index - 3'd1;
                timer                  <= 11'd2;
              end
            end

          // K AGAINST K+1
          FINE_LOW:
            if (entry) begin
              timer   <= 11'(PRESET_CYCLES);
              pending <= 1'b0;
            end else if (measured) begin
              count_low <= count;
              have_high <= !single && code != 6'd63;
              if (single || code == 6'd63) begin
                state <= CHOOSE;
              end else begin
                code  <= code + 6'd1;
                state <= FINE_HIGH;
              end
            end

          FINE_HIGH:
            if (entry) begin
              timer   <= 11'd2;
              pending <= 1'b0;
            end else if (measured) begin
              count_high <= count;
              state      <= CHOOSE;
            end

          // A failed search leaves the pump table as it was.
          CHOOSE: begin
            code         <= kept_code;
            search_error <= kept_error;
            if (kept_error < -OFF_COUNTS) begin
              fail_cause <= FAIL_SLOW;
              state      <= FAILED;
            end else if (kept_error > OFF_COUNTS) begin
              fail_cause <= FAIL_FAST;
              state      <= FAILED;
            end else begin
              state <= RECOUNT;
            end
          end

          RECOUNT:
            if (entry) begin
              timer   <= 11'd2;
              pending <= 1'b0;
            end else if (measured) begin
              residual <= recount_error;
              level    <= estimate;
              state    <= CAL_LOW;
            end

          // GAIN CALIBRATION
          // Both levels lie four steps apart about the estimate, so the span is always 0.1 V.
          CAL_LOW:
            if (entry) begin
              psel    <= level - 4'd2;
              timer   <= 11'(PRESET_CYCLES);
              pending <= 1'b0;
            end else if (measured) begin
              count_low <= count;
              state     <= CAL_HIGH;
            end

          CAL_HIGH:
            if (entry) begin
              psel    <= level + 4'd2;
              timer   <= 11'(PRESET_CYCLES);
              pending <= 1'b0;
            end else if (measured) begin
              count_high <= count;
              state      <= DIVIDE;
            end

          DIVIDE:
            if (entry) begin
              gain_count <= 18'({1'b0, count_high} - {1'b0, count_low});
              divide_k   <= 4'd0;
            end else if ($signed(gain_count) <= 18'sd0) begin
              fail_cause <= FAIL_GAIN;
              state      <= FAILED;
            end else if (divide_k == 4'd15 || 32'd87040 < bound) begin
              gain_code <= divide_k;
              cal_write <= 1'b1;
              state     <= CLOSE;
            end else begin
              divide_k <= divide_k + 4'd1;
            end

          // CLOSING THE LOOP
          // The pump stays off for as long as the preset holds the filter, and one cycle
          // longer, so that its first pulses never reach vpre while the switches turn off.
          CLOSE:
            if (entry) begin
              preset        <= 1'b1;
              psel          <= level;
              cp_en         <= 1'b0;
              window_closed <= 1'b0;
              acquire_time  <= '0;
              timer         <= 11'(PRESET_CYCLES);
            end else if (timer == 11'd0) begin
              preset <= 1'b0;
              state  <= SETTLE;
            end

          SETTLE:
            if (entry) begin
              timer <= 11'(SETTLE_CYCLES);
              cp_en <= 1'b1;
            end else if (timer == 11'd0) begin
              state <= CHECK;
            end

          CHECK:
            if (entry) begin
              timer <= 11'd16;
            end else if (step_down || step_up) begin
              code  <= step_down ? code - 6'd1 : code + 6'd1;
              level <= LEVEL_MID;
              state <= CLOSE;
            end else if (timer == 11'd0) begin
              state <= ACQUIRE;
            end

          ACQUIRE:
            if (!entry && in_lock) state <= LOCKED;

          // LOSS OF LOCK AND DRIFT
          LOCKED:
            if (!in_lock) begin
              relocks <= relocks + {7'd0, relocks != 8'hff};
              state   <= CLOSE;
            end else if (step_down || step_up) begin
              relocks <= relocks + {7'd0, relocks != 8'hff};
              code    <= step_down ? code - 6'd1 : code + 6'd1;
              level   <= LEVEL_MID;
              state   <= CLOSE;
            end

          FAILED:
            if (entry) begin
              cal_fail <= 1'b1;
              preset   <= 1'b1;
              psel     <= LEVEL_MID;
              cp_en    <= 1'b0;
            end

          default: state <= START;
        endcase
      end
    end

  assign locked     = state == LOCKED;
  assign state_code = state;

endmodule
