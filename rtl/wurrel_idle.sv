// Far-end idle check that counts err ones over one window at the check level.
module wurrel_idle (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        run_i,
  input  logic [3:0]  word_err_i,
  input  logic [3:0]  window_i,     // log2 of the window, words
  input  logic [3:0]  settle_i,     // words skipped before counting
  output logic        quiet_o,      // a whole window without an err one
  output logic        live_o        // a whole window with at least one
);

  logic        settling_q, settling_d;
  logic        seen_q, seen_d;
  logic [15:0] count_q, count_d;
  logic [15:0] window_last;
  logic        last;

  // As in calibration, the window ends at its last word or beyond.
  assign window_last = (16'd1 << window_i) - 16'd1;
  assign last        = run_i & ~settling_q & (count_q >= window_last);

  always_comb begin
    settling_d = settling_q;
    seen_d     = seen_q;
    count_d    = count_q + 16'd1;
    if (!run_i) begin
      settling_d = 1'b1;
      seen_d     = 1'b0;
      count_d    = '0;
    end else if (settling_q) begin
      if (count_q + 16'd1 >= {12'd0, settle_i}) begin
        settling_d = 1'b0;
        count_d    = '0;
      end
    end else if (last) begin
      seen_d  = 1'b0;
      count_d = '0;
    end else if (word_err_i != '0) begin
      seen_d = 1'b1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      settling_q <= 1'b1;
      seen_q     <= 1'b0;
      count_q    <= '0;
    end else begin
      settling_q <= settling_d;
      seen_q     <= seen_d;
      count_q    <= count_d;
    end
  end

  assign quiet_o = last & ~seen_q & (word_err_i == '0);
  assign live_o  = last & (seen_q | (word_err_i != '0));

endmodule
