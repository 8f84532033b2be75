// Far-end idle check on the error slicer, one window above its calibrated zero and one below.
module wurrel_idle (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        run_i,
  input  logic [3:0]  word_err_i,
  input  logic [3:0]  window_i,     // log2 of the window, words
  input  logic [3:0]  settle_i,     // words skipped before counting
  output logic        low_o,        // the window below zero is running
  output logic        quiet_o,      // both windows one-sided, err 0 above and 1 below
  output logic        live_o        // a window that saw the other side
);

  // A live line fails at least one of the two windows whatever the error trim that a
  // calibration on it found, because no single threshold can lie above every one of the data
  // and below every zero. A check above zero alone was read quiet by a live line at ff once
  // the error trim had crept up by 9 codes.
  logic low_q, low_d;
  logic seen_q, seen_d;   // an err on the wrong side in this window
  logic counting, last, wrong, unused_overrun;

  // After a window that ends the check the sequencer leaves it, so only a clean window above
  // zero goes on to the settle count and the window below.
  wurrel_window u_window (
    .clk_i,
    .rst_ni,
    .run_i,
    .window_i,
    .settle_i,
    .hold_i     (1'b0),
    .counting_o (counting),
    .last_o     (last),
    .overrun_o  (unused_overrun)
  );

  assign wrong = low_q ? (word_err_i != '1) : (word_err_i != '0);

  always_comb begin
    low_d  = low_q;
    seen_d = seen_q;
    if (!run_i) begin
      low_d  = 1'b0;
      seen_d = 1'b0;
    end else if (last) begin
      low_d  = ~low_q & ~seen_q & ~wrong;
      seen_d = 1'b0;
    end else if (counting && wrong) begin
      seen_d = 1'b1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      low_q  <= 1'b0;
      seen_q <= 1'b0;
    end else begin
      low_q  <= low_d;
      seen_q <= seen_d;
    end
  end

  assign low_o   = low_q;
  assign quiet_o = last & low_q & ~seen_q & ~wrong;
  assign live_o  = last & (seen_q | wrong);

endmodule
