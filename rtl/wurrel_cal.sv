// Offset calibration of the even, odd and error slicers in common windows.
module wurrel_cal (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        clear_i,
  input  logic        run_i,
  input  logic [31:0] word_i,
  input  logic [3:0]  word_err_i,
  input  logic [3:0]  window_i,       // log2 of the window, words
  input  logic [3:0]  settle_i,       // words after a step before counting
  output logic [6:0]  trim_even_o,    // two's complement
  output logic [6:0]  trim_odd_o,
  output logic [6:0]  trim_error_o,
  output logic [2:0]  done_o,         // even, odd, error
  output logic [2:0]  fail_o
);

  // WINDOW
  // The trims step one word after the window's last word, on last_q, so the settle count is
  // held at its start until then and still counts from the step.
  logic counting, last, overrun;
  logic counting_q, last_q, overrun_q;

  wurrel_window u_window (
    .clk_i,
    .rst_ni,
    .run_i,
    .window_i,
    .settle_i,
    .hold_i     (last_q),
    .counting_o (counting),
    .last_o     (last),
    .overrun_o  (overrun)
  );

  // COUNT
  // Even-slicer bits are d0 d2 d4 d6 of each capture, odd-slicer bits d1 d3 d5 d7. The counts
  // and the window flags are registered before the trims to keep the popcount out of the
  // trim step's path.
  logic [4:0]  ones_even_d, ones_odd_d, ones_error_d;
  logic [4:0]  ones_even_q, ones_odd_q, ones_error_q;
  logic [3:0]  window_q;       // the window that the registered counts belong to
  logic [19:0] half_data, half_error;

  always_comb begin
    ones_even_d  = '0;
    ones_odd_d   = '0;
    ones_error_d = '0;
    for (int i = 0; i < 16; i++) begin
      ones_even_d = ones_even_d + {4'd0, word_i[2*i]};
      ones_odd_d  = ones_odd_d + {4'd0, word_i[2*i+1]};
    end
    for (int k = 0; k < 4; k++) begin
      ones_error_d = ones_error_d + {4'd0, word_err_i[k]};
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ones_even_q  <= '0;
      ones_odd_q   <= '0;
      ones_error_q <= '0;
      counting_q   <= 1'b0;
      last_q       <= 1'b0;
      overrun_q    <= 1'b0;
      window_q     <= '0;
    end else begin
      ones_even_q  <= ones_even_d;
      ones_odd_q   <= ones_odd_d;
      ones_error_q <= ones_error_d;
      counting_q   <= counting;
      last_q       <= last;
      overrun_q    <= last & overrun;
      window_q     <= window_i;
    end
  end

  assign half_data  = 20'd8 << window_q;
  assign half_error = 20'd2 << window_q;

  // SLICERS
  wurrel_trim u_trim_even (
    .clk_i,
    .rst_ni,
    .clear_i,
    .run_i,
    .count_i   (counting_q),
    .last_i    (last_q),
    .overrun_i (overrun_q),
    .ones_i    (ones_even_q),
    .half_i    (half_data),
    .trim_o    (trim_even_o),
    .done_o    (done_o[0]),
    .fail_o    (fail_o[0])
  );

  wurrel_trim u_trim_odd (
    .clk_i,
    .rst_ni,
    .clear_i,
    .run_i,
    .count_i   (counting_q),
    .last_i    (last_q),
    .overrun_i (overrun_q),
    .ones_i    (ones_odd_q),
    .half_i    (half_data),
    .trim_o    (trim_odd_o),
    .done_o    (done_o[1]),
    .fail_o    (fail_o[1])
  );

  wurrel_trim u_trim_error (
    .clk_i,
    .rst_ni,
    .clear_i,
    .run_i,
    .count_i   (counting_q),
    .last_i    (last_q),
    .overrun_i (overrun_q),
    .ones_i    (ones_error_q),
    .half_i    (half_error),
    .trim_o    (trim_error_o),
    .done_o    (done_o[2]),
    .fail_o    (fail_o[2])
  );

endmodule
