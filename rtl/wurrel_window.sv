// Window of words after a settle count, shared by the calibration and the idle check.
module wurrel_window (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       run_i,
  input  logic [3:0] window_i,   // log2 of the window, words
  input  logic [3:0] settle_i,   // words skipped before counting
  input  logic       hold_i,     // keeps the settle count at its start
  output logic       counting_o,
  output logic       last_o,
  output logic       overrun_o   // the window ran past its end
);

  logic        settling_q, settling_d;
  logic [15:0] count_q, count_d;
  logic [15:0] window_last;

  // A window ends at its last word or beyond, so a limit written while it runs can never leave
  // the count to run on until it wraps. Every window is followed by a settle count.
  assign window_last = (16'd1 << window_i) - 16'd1;
  assign counting_o  = run_i & ~settling_q;
  assign last_o      = counting_o & (count_q >= window_last);
  assign overrun_o   = count_q != window_last;

  always_comb begin
    settling_d = settling_q;
    count_d    = count_q + 16'd1;
    if (!run_i) begin
      settling_d = 1'b1;
      count_d    = '0;
    end else if (settling_q) begin
      if (hold_i) begin
        count_d = '0;
      end else if (count_q + 16'd1 >= {12'd0, settle_i}) begin
        settling_d = 1'b0;
        count_d    = '0;
      end
    end else if (last_o) begin
      settling_d = 1'b1;
      count_d    = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      settling_q <= 1'b1;
      count_q    <= '0;
    end else begin
      settling_q <= settling_d;
      count_q    <= count_d;
    end
  end

endmodule
