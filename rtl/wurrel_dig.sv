// Receiver logic of the Wurrel lane, from the demux bits to the word and the trained codes.
module wurrel_dig (
  input  logic        clk_1g5_i,
  input  logic        rst_ni,
  input  logic [7:0]  d_i,
  input  logic        err_i,
  output logic        clk_word_o,
  output logic [31:0] word_o,
  output logic [3:0]  word_err_o,

  input  logic        psel_i,
  input  logic        penable_i,
  input  logic        pwrite_i,
  input  logic [7:0]  paddr_i,
  input  logic [31:0] pwdata_i,
  output logic [31:0] prdata_o,
  output logic        pready_o,

  output logic [3:0]  b_o,
  output logic [5:0]  t_o,
  output logic [5:0]  l_o,
  output logic [6:0]  re_o,         // sign-magnitude, sign in bit 6
  output logic [6:0]  ro_o,
  output logic [6:0]  rx_o,
  output logic        cal_o,
  output logic        idle_req_o
);

  // CLOCK AND RESETS
  logic clk_word, rst_1g5_n, rst_word_n;

  wurrel_rst_sync u_rst_1g5 (
    .clk_i  (clk_1g5_i),
    .rst_ni,
    .rst_no (rst_1g5_n)
  );

  // The word domain is reset from the 1.5 GHz one, so it is held in reset while clk_word is
  // stopped and still resets when rst_ni is low from time zero with only clk_1g5_i running.
  wurrel_rst_sync u_rst_word (
    .clk_i  (clk_word),
    .rst_ni (rst_1g5_n),
    .rst_no (rst_word_n)
  );

  // CAPTURE
  logic [31:0] word;
  logic [3:0]  word_err;

  wurrel_capture u_capture (
    .clk_1g5_i,
    .rst_1g5_ni  (rst_1g5_n),
    .rst_word_ni (rst_word_n),
    .d_i,
    .err_i,
    .clk_word_o  (clk_word),
    .word_o      (word),
    .word_err_o  (word_err)
  );

  assign clk_word_o = clk_word;
  assign word_o     = word;
  assign word_err_o = word_err;

  // REGISTERS
  logic        start, soft_reset, override, manual_idle, manual_cal;
  logic [3:0]  manual_boost;
  logic [5:0]  manual_tap, manual_level;
  logic [6:0]  manual_even, manual_odd, manual_error;
  logic [19:0] limit_cal, limit_lms;
  logic [15:0] wait_idle, wait_resume;
  logic [3:0]  window, level_length, tap_length, boost_length, reversals, settle;
  logic [7:0]  end_hold;
  logic [31:0] status, timer;

  logic [3:0]  b_q;
  logic [5:0]  t_q, l_q;
  logic [6:0]  re_q, ro_q, rx_q;
  logic        cal_q, idle_req_q;

  wurrel_regs u_regs (
    .clk_i          (clk_word),
    .rst_ni         (rst_word_n),
    .psel_i,
    .penable_i,
    .pwrite_i,
    .paddr_i,
    .pwdata_i,
    .prdata_o,
    .status_i       (status),
    .timer_i        (timer),
    .boost_i        (b_q),
    .tap_i          (t_q),
    .level_i        (l_q),
    .trim_even_i    (re_q),
    .trim_odd_i     (ro_q),
    .trim_error_i   (rx_q),
    .start_o        (start),
    .soft_reset_o   (soft_reset),
    .override_o     (override),
    .idle_req_o     (manual_idle),
    .cal_o          (manual_cal),
    .boost_o        (manual_boost),
    .tap_o          (manual_tap),
    .level_o        (manual_level),
    .trim_even_o    (manual_even),
    .trim_odd_o     (manual_odd),
    .trim_error_o   (manual_error),
    .limit_cal_o    (limit_cal),
    .limit_lms_o    (limit_lms),
    .wait_idle_o    (wait_idle),
    .wait_resume_o  (wait_resume),
    .window_o       (window),
    .level_length_o (level_length),
    .tap_length_o   (tap_length),
    .boost_length_o (boost_length),
    .reversals_o    (reversals),
    .end_hold_o     (end_hold),
    .settle_o       (settle)
  );

  assign pready_o = 1'b1;

  // SEQUENCER
  logic       clear, trim_clear, cal_run, lms_run, level_run, check_run, seq_idle;
  logic       lms_converged, level_done, lms_starved, level_pinned, idle_quiet, idle_live, idle_low;
  logic [2:0] cal_done, cal_fail;

  wurrel_seq u_seq (
    .clk_i           (clk_word),
    .rst_ni          (rst_word_n),
    .start_i         (start),
    .soft_reset_i    (soft_reset),
    .limit_cal_i     (limit_cal),
    .limit_lms_i     (limit_lms),
    .wait_idle_i     (wait_idle),
    .wait_resume_i   (wait_resume),
    .cal_done_i      (cal_done),
    .cal_fail_i      (cal_fail),
    .lms_converged_i (lms_converged),
    .level_done_i    (level_done),
    .lms_starved_i   (lms_starved),
    .level_pinned_i  (level_pinned),
    .idle_quiet_i    (idle_quiet),
    .idle_live_i     (idle_live),
    .clear_o         (clear),
    .trim_clear_o    (trim_clear),
    .cal_run_o       (cal_run),
    .lms_run_o       (lms_run),
    .level_run_o     (level_run),
    .check_run_o     (check_run),
    .idle_req_o      (seq_idle),
    .status_o        (status),
    .timer_o         (timer)
  );

  // FAR-END IDLE CHECK
  wurrel_idle u_idle (
    .clk_i      (clk_word),
    .rst_ni     (rst_word_n),
    .run_i      (check_run),
    .word_err_i (word_err),
    .window_i   (window),
    .settle_i   (settle),
    .low_o      (idle_low),
    .quiet_o    (idle_quiet),
    .live_o     (idle_live)
  );

  // CALIBRATION
  logic [6:0] trim_even, trim_odd, trim_error;

  wurrel_cal u_cal (
    .clk_i        (clk_word),
    .rst_ni       (rst_word_n),
    .clear_i      (clear | trim_clear),
    .run_i        (cal_run),
    .word_i       (word),
    .word_err_i   (word_err),
    .window_i     (window),
    .settle_i     (settle),
    .trim_even_o  (trim_even),
    .trim_odd_o   (trim_odd),
    .trim_error_o (trim_error),
    .done_o       (cal_done),
    .fail_o       (cal_fail)
  );

  // LMS
  logic [3:0] boost;
  logic [5:0] tap, level;

  wurrel_lms u_lms (
    .clk_i          (clk_word),
    .rst_ni         (rst_word_n),
    .clear_i        (clear),
    .run_i          (lms_run),
    .level_run_i    (level_run),
    .word_i         (word),
    .word_err_i     (word_err),
    .level_length_i (level_length),
    .tap_length_i   (tap_length),
    .boost_length_i (boost_length),
    .reversals_i    (reversals),
    .end_hold_i     (end_hold),
    .settle_i       (settle),
    .boost_o        (boost),
    .tap_o          (tap),
    .level_o        (level),
    .converged_o    (lms_converged),
    .level_done_o   (level_done),
    .starved_o      (lms_starved),
    .level_pinned_o (level_pinned)
  );

  // OUTPUT REGISTERS
  // The analog codes come straight from flops so that they never glitch. The idle check
  // holds the error slicer a quarter of the level's range above its calibrated zero, where
  // the ones of a live far end reach at every corner even at the top boost code, and then
  // CheckDrop trim codes below it, about as far as the level was above (24 codes, about 81 mV
  // at ss against 95 mV for level code 16). The tap is at code 0 through the check, because on
  // an idle line its feedback alone swings the summer output by the tap weight either side of
  // zero.
  localparam logic [5:0]        CheckLevel = 6'd16;
  localparam logic signed [6:0] CheckDrop  = 7'sd24;
  localparam logic signed [6:0] TrimMin    = -7'sd63;

  function automatic logic [6:0] sign_magnitude(logic [6:0] value);
    logic [5:0] magnitude;
    magnitude = value[6] ? 6'd0 - value[5:0] : value[5:0];
    return {value[6], magnitude};
  endfunction

  logic [5:0] tap_out, level_out;
  logic [6:0] trim_error_out;

  always_comb begin
    tap_out        = tap;
    level_out      = level;
    trim_error_out = trim_error;
    if (check_run) begin
      tap_out = '0;
    end
    if (cal_run) begin
      level_out = '0;
    end else if (check_run && idle_low) begin
      level_out = '0;
      // at the trim's end the window below zero is as deep as the range allows
      trim_error_out = ($signed(trim_error) < TrimMin + CheckDrop) ? TrimMin :
                       $signed(trim_error) - CheckDrop;
    end else if (check_run) begin
      level_out = CheckLevel;
    end
  end

  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      b_q        <= 4'd15;
      t_q        <= '0;
      l_q        <= '0;
      re_q       <= '0;
      ro_q       <= '0;
      rx_q       <= '0;
      cal_q      <= 1'b0;
      idle_req_q <= 1'b0;
    end else begin
      if (override) begin
        b_q  <= manual_boost;
        t_q  <= manual_tap;
        l_q  <= manual_level;
        re_q <= manual_even;
        ro_q <= manual_odd;
        rx_q <= manual_error;
      end else begin
        b_q  <= boost;
        t_q  <= tap_out;
        l_q  <= level_out;
        re_q <= sign_magnitude(trim_even);
        ro_q <= sign_magnitude(trim_odd);
        rx_q <= sign_magnitude(trim_error_out);
      end
      cal_q      <= cal_run | manual_cal;
      idle_req_q <= seq_idle | manual_idle;
    end
  end

  assign b_o        = b_q;
  assign t_o        = t_q;
  assign l_o        = l_q;
  assign re_o       = re_q;
  assign ro_o       = ro_q;
  assign rx_o       = rx_q;
  assign cal_o      = cal_q;
  assign idle_req_o = idle_req_q;

endmodule
