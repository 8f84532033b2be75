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
  logic        settling_q, settling_d;
  logic        low_q, low_d;
  logic        seen_q, seen_d;      // an err on the wrong side in this window
  logic [15:0] count_q, count_d;
  logic [15:0] window_last;
  logic        last, wrong;

  // As in calibration, the window ends at its last word or beyond.
  assign window_last = (16'd1 << window_i) - 16'd1;
  assign last        = run_i & ~settling_q & (count_q >= window_last);
  assign wrong       = low_q ? (word_err_i != '1) : (word_err_i != '0);

  always_comb begin
    settling_d = settling_q;
    low_d      = low_q;
    seen_d     = seen_q;
    count_d    = count_q + 16'd1;
    if (!run_i) begin
      settling_d = 1'b1;
      low_d      = 1'b0;
      seen_d     = 1'b0;
      count_d    = '0;
    end else if (settling_q) begin
      if (count_q + 16'd1 >= {12'd0, settle_i}) begin
        settling_d = 1'b0;
        count_d    = '0;
      end
    end else if (last) begin
      // a clean window above zero moves the error slicer below it and settles again
      settling_d = ~low_q & ~seen_q & ~wrong;
      low_d      = ~low_q & ~seen_q & ~wrong;
      seen_d     = 1'b0;
      count_d    = '0;
    end else if (wrong) begin
      seen_d = 1'b1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      settling_q <= 1'b1;
      low_q      <= 1'b0;
      seen_q     <= 1'b0;
      count_q    <= '0;
    end else begin
      settling_q <= settling_d;
      low_q      <= low_d;
      seen_q     <= seen_d;
      count_q    <= count_d;
    end
  end

  assign low_o   = low_q;
  assign quiet_o = last & low_q & ~seen_q & ~wrong;
  assign live_o  = last & (seen_q | wrong);

endmodule
