// Sign-sign LMS of the level, tap and boost codes.
module wurrel_lms (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        clear_i,
  input  logic        run_i,
  input  logic        level_run_i,    // level alone, tap and boost held
  input  logic [31:0] word_i,
  input  logic [3:0]  word_err_i,
  input  logic [3:0]  level_length_i,
  input  logic [3:0]  tap_length_i,
  input  logic [3:0]  boost_length_i,
  input  logic [3:0]  reversals_i,
  input  logic [7:0]  end_hold_i,
  input  logic [3:0]  settle_i,
  output logic [3:0]  boost_o,
  output logic [5:0]  tap_o,
  output logic [5:0]  level_o,
  output logic        converged_o,
  output logic        level_done_o,
  output logic        starved_o,      // tap or boost frozen for want of a sign
  output logic        level_pinned_o  // level frozen against an end code
);

  // HISTORY
  // d(n-1) and d(n-2) of the bit on d0 are d7 and d6 of the capture before, which for the
  // oldest capture of a word lies in the word before.
  logic [1:0]  history_q;
  logic [33:0] bits;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      history_q <= '0;
    end else begin
      history_q <= word_i[31:30];
    end
  end

  assign bits = {word_i, history_q};

  // ERROR PRODUCTS
  // err (summer output above the level) counts +1, and because a positive residual post-cursor
  // lifts the output with d(n-1) or d(n-2), err agreeing with that bit steps the tap or boost up.
  logic signed [3:0] level_sum, tap_sum, boost_sum, tap_err_sum, boost_err_sum;
  logic        [2:0] ones, err_ones;
  logic signed [3:0] tap_product, boost_product;

  always_comb begin
    level_sum     = '0;
    tap_sum       = '0;
    boost_sum     = '0;
    tap_err_sum   = '0;
    boost_err_sum = '0;
    ones          = '0;
    err_ones      = '0;
    for (int k = 0; k < 4; k++) begin
      tap_product   = (word_err_i[k] == bits[8*k+1]) ? 4'sd1 : -4'sd1;
      boost_product = (word_err_i[k] == bits[8*k]) ? 4'sd1 : -4'sd1;
      if (bits[8*k+2]) begin
        level_sum = level_sum + (word_err_i[k] ? 4'sd1 : -4'sd1);
        tap_sum   = tap_sum + tap_product;
        boost_sum = boost_sum + boost_product;
        ones      = ones + 3'd1;
        if (word_err_i[k]) begin
          tap_err_sum   = tap_err_sum + tap_product;
          boost_err_sum = boost_err_sum + boost_product;
          err_ones      = err_ones + 3'd1;
        end
      end
    end
  end

  // The sums are registered before the loops to keep the products out of the step's path.
  logic signed [3:0] level_sum_q, tap_sum_q, boost_sum_q, tap_err_sum_q, boost_err_sum_q;
  logic        [2:0] ones_q, err_ones_q;
  logic              sample_q, sample_level_q;

  // SETTLE
  // Words are skipped for a while after a code step, so that no loop integrates bits decided
  // under the old codes still in the pipeline. A level step only moves the error threshold,
  // which leaves the sign of the tap and boost products, so it holds back the level alone.
  // The loops step one word after a word is taken, so the word taken on the edge of a step is
  // dropped too, and the settle count starts at the step.
  logic [3:0] quiet_q, quiet_d, quiet_level_q, quiet_level_d;
  logic       running, sample, sample_level;
  logic       level_step, tap_step, boost_step;

  assign running      = run_i | level_run_i;
  assign sample       = running & (quiet_q == '0) & ~tap_step & ~boost_step;
  assign sample_level = sample & (quiet_level_q == '0) & ~level_step;

  always_comb begin
    quiet_d       = quiet_q;
    quiet_level_d = quiet_level_q;
    if (!running || tap_step || boost_step) begin
      quiet_d = settle_i;
    end else if (quiet_q != '0) begin
      quiet_d = quiet_q - 4'd1;
    end
    if (!running || level_step) begin
      quiet_level_d = settle_i;
    end else if (quiet_level_q != '0) begin
      quiet_level_d = quiet_level_q - 4'd1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      quiet_q         <= '0;
      quiet_level_q   <= '0;
      sample_q        <= 1'b0;
      sample_level_q  <= 1'b0;
      level_sum_q     <= '0;
      tap_sum_q       <= '0;
      boost_sum_q     <= '0;
      tap_err_sum_q   <= '0;
      boost_err_sum_q <= '0;
      ones_q          <= '0;
      err_ones_q      <= '0;
    end else begin
      quiet_q         <= quiet_d;
      quiet_level_q   <= quiet_level_d;
      sample_q        <= sample;
      sample_level_q  <= sample_level;
      level_sum_q     <= level_sum;
      tap_sum_q       <= tap_sum;
      boost_sum_q     <= boost_sum;
      tap_err_sum_q   <= tap_err_sum;
      boost_err_sum_q <= boost_err_sum;
      ones_q          <= ones;
      err_ones_q      <= err_ones;
    end
  end

  // LOOPS
  // The tap and boost run from the start, because a block with no err on the far side of the
  // level gives them no sign. The loops freeze in the order boost, tap, level, and the boost
  // counts no reversal before the tap and the level have reached their own dither or an end,
  // because the tap moves the spread and a level still on its way biases every sign. In the
  // level pass the tap and boost hold their codes and the level may freeze on its own.
  logic level_frozen, tap_frozen, boost_frozen;
  logic level_settled, tap_settled, boost_settled;
  logic level_pressed, tap_pressed, boost_pressed;
  logic level_end_frozen, tap_end_frozen, boost_end_frozen;
  logic level_starved, tap_starved, boost_starved;
  logic unused_flags;

  // A tap or boost frozen against an end code is a trained code, so only the level's end counts.
  assign unused_flags = boost_settled | tap_pressed | boost_pressed | tap_end_frozen | boost_end_frozen |
                        level_starved;

  wurrel_lms_loop #(
    .Width  (6),
    .Init   (6'd0),
    .Banded (1'b0)
  ) u_level (
    .clk_i,
    .rst_ni,
    .clear_i,
    .run_i        (running),
    .sample_i     (sample_level_q),
    .sum_i        (level_sum_q),
    .err_sum_i    (4'sd0),
    .ones_i       (ones_q),
    .err_ones_i   (err_ones_q),
    .length_i     (level_length_i),
    .allow_i      (level_run_i | tap_frozen),
    .pinned_i     (1'b0),
    .reversals_i,
    .end_hold_i,
    .code_o       (level_o),
    .frozen_o     (level_frozen),
    .settled_o    (level_settled),
    .pressed_o    (level_pressed),
    .end_frozen_o (level_end_frozen),
    .starved_o    (level_starved),
    .step_o       (level_step)
  );

  wurrel_lms_loop #(
    .Width  (6),
    .Init   (6'd0),
    .Banded (1'b1)
  ) u_tap (
    .clk_i,
    .rst_ni,
    .clear_i,
    .run_i,
    .sample_i     (sample_q),
    .sum_i        (tap_sum_q),
    .err_sum_i    (tap_err_sum_q),
    .ones_i       (ones_q),
    .err_ones_i   (err_ones_q),
    .length_i     (tap_length_i),
    .allow_i      (boost_frozen),
    .pinned_i     (level_pressed),
    .reversals_i,
    .end_hold_i,
    .code_o       (tap_o),
    .frozen_o     (tap_frozen),
    .settled_o    (tap_settled),
    .pressed_o    (tap_pressed),
    .end_frozen_o (tap_end_frozen),
    .starved_o    (tap_starved),
    .step_o       (tap_step)
  );

  wurrel_lms_loop #(
    .Width  (4),
    .Init   (4'd15),
    .Banded (1'b1)
  ) u_boost (
    .clk_i,
    .rst_ni,
    .clear_i,
    .run_i,
    .sample_i     (sample_q),
    .sum_i        (boost_sum_q),
    .err_sum_i    (boost_err_sum_q),
    .ones_i       (ones_q),
    .err_ones_i   (err_ones_q),
    .length_i     (boost_length_i),
    .allow_i      (tap_settled & level_settled),
    .pinned_i     (level_pressed),
    .reversals_i,
    .end_hold_i,
    .code_o       (boost_o),
    .frozen_o     (boost_frozen),
    .settled_o    (boost_settled),
    .pressed_o    (boost_pressed),
    .end_frozen_o (boost_end_frozen),
    .starved_o    (boost_starved),
    .step_o       (boost_step)
  );

  // The tap and boost loops are stopped in the level pass, which clears their frozen flags.
  assign level_done_o   = level_frozen;
  assign converged_o    = level_frozen & tap_frozen & boost_frozen;
  assign starved_o      = tap_starved | boost_starved;
  assign level_pinned_o = level_end_frozen;

endmodule
