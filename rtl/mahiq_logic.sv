// Control logic of the LO generator: bank search, gain calibration, lock, I/Q trim and host registers.
`timescale 1ns / 1ps

module mahiq_logic (
  input  logic       ref_clk,
  input  logic       rst_n,
  output logic       ctrl_clk,

  // ANALOG SIDE
  output logic [5:0] bank,
  output logic [3:0] icp,
  output logic [6:0] iq,
  output logic       cp_en,
  output logic       preset,
  output logic [3:0] psel,
  input  logic       fb,
  input  logic       iq_d,
  input  logic       above,
  input  logic       below,

  // HOST
  input  logic [5:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic       lock
);

  // CLOCK AND RESET
  logic ctrl_rst_n;

  clock_reset clocks (
    .ref_clk    (ref_clk),
    .rst_n      (rst_n),
    .ctrl_clk   (ctrl_clk),
    .ctrl_rst_n (ctrl_rst_n)
  );

  // FEEDBACK COUNT
  logic        count_start, count_busy, count_done;
  logic [2:0]  count_length;
  logic [16:0] count;

  freq_counter counter (
    .ctrl_clk (ctrl_clk),
    .rst_n    (ctrl_rst_n),
    .fb       (fb),
    .start    (count_start),
    .length   (count_length),
    .busy     (count_busy),
    .done     (count_done),
    .count    (count)
  );

  // LOCK DETECTOR
  logic window_done, in_lock, railed_high, railed_low;

  lock_detector detector (
    .ctrl_clk     (ctrl_clk),
    .rst_n        (ctrl_rst_n),
    .enable       (cp_en),
    .window_done  (window_done),
    .window_count (count),
    .above        (above),
    .below        (below),
    .in_lock      (in_lock),
    .railed_high  (railed_high),
    .railed_low   (railed_low)
  );

  // SEQUENCER
  logic        restart, code_override, cal_fail, cal_write;
  logic [5:0]  override_code, code;
  logic [1:0]  fail_cause;
  logic [3:0]  state_code, level, gain_code;
  logic [7:0]  relocks;
  logic [17:0] search_error, residual, gain_count;

  sequencer control (
    .ctrl_clk      (ctrl_clk),
    .rst_n         (ctrl_rst_n),
    .restart       (restart),
    .count_start   (count_start),
    .count_length  (count_length),
    .count_busy    (count_busy),
    .count_done    (count_done),
    .count         (count),
    .window_done   (window_done),
    .in_lock       (in_lock),
    .railed_high   (railed_high),
    .railed_low    (railed_low),
    .code_override (code_override),
    .override_code (override_code),
    .code          (code),
    .preset        (preset),
    .psel          (psel),
    .cp_en         (cp_en),
    .locked        (lock),
    .cal_fail      (cal_fail),
    .fail_cause    (fail_cause),
    .state_code    (state_code),
    .relocks       (relocks),
    .level         (level),
    .search_error  (search_error),
    .residual      (residual),
    .gain_count    (gain_count),
    .gain_code     (gain_code),
    .cal_write     (cal_write)
  );

  // REGISTERS
  logic       current_override, trim_override;
  logic [3:0] table_icp, override_icp;
  logic [6:0] override_trim, trim_code;

  registers host (
    .ctrl_clk         (ctrl_clk),
    .rst_n            (ctrl_rst_n),
    .reg_addr         (reg_addr),
    .reg_wdata        (reg_wdata),
    .reg_we           (reg_we),
    .reg_rdata        (reg_rdata),
    .bank             (bank),
    .table_icp        (table_icp),
    .cal_write        (cal_write),
    .cal_icp          (gain_code),
    .code_override    (code_override),
    .override_code    (override_code),
    .current_override (current_override),
    .override_icp     (override_icp),
    .trim_override    (trim_override),
    .override_trim    (override_trim),
    .restart          (restart),
    .lock             (lock),
    .cal_fail         (cal_fail),
    .fail_cause       (fail_cause),
    .state_code       (state_code),
    .code             (bank),
    .icp              (icp),
    .trim             (iq),
    .relocks          (relocks),
    .gain_code        (gain_code),
    .level            (level),
    .search_error     (search_error),
    .residual         (residual),
    .gain_count       (gain_count)
  );

  // BANK AND PUMP OUTPUTS
  always_ff @(posedge ctrl_clk or negedge ctrl_rst_n)
    if (!ctrl_rst_n) begin
      bank <= 6'd32;
      icp  <= 4'd7;
    end else begin
      bank <= code_override ? override_code : code;
      icp  <= current_override ? override_icp : table_icp;
    end

  // I/Q TRIM
  iq_integrator trim (
    .ctrl_clk (ctrl_clk),
    .rst_n    (ctrl_rst_n),
    .enable   (lock && !trim_override),
    .decision (iq_d),
    .code     (trim_code)
  );

  assign iq = trim_override ? override_trim : trim_code;

endmodule
