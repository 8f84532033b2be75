// Trim search of one slicer, stepping toward the minority until the first reversal.
module wurrel_trim (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        clear_i,
  input  logic        run_i,
  input  logic        count_i,    // word inside the window
  input  logic        last_i,     // last word of the window
  input  logic        overrun_i,  // window ran past its end, so its count is dropped
  input  logic [4:0]  ones_i,     // ones of this slicer in the word
  input  logic [19:0] half_i,     // half the samples of a window
  output logic [6:0]  trim_o,     // two's complement, -63 to +63
  output logic        done_o,
  output logic        fail_o
);

  localparam logic signed [6:0] TrimMax = 7'sd63;

  logic signed [6:0] trim_q, trim_d;
  logic [19:0]       ones_q, ones_d;
  logic [19:0]       distance_q, distance_d;  // from half, at the code before this one
  logic              moved_q, moved_d;
  logic              up_q, up_d;              // direction of the last step
  logic              done_q, done_d;
  logic              fail_q, fail_d;

  logic [19:0] total, distance;
  logic        above, below, at_end;

  // A larger signed trim lowers the count of ones, so a majority of ones steps the trim up.
  assign total    = ones_q + {15'd0, ones_i};
  assign above    = total > half_i;
  assign below    = total < half_i;
  assign distance = above ? total - half_i : half_i - total;
  assign at_end   = above ? (trim_q == TrimMax) : (trim_q == -TrimMax);

  always_comb begin
    trim_d     = trim_q;
    ones_d     = ones_q;
    distance_d = distance_q;
    moved_d    = moved_q;
    up_d       = up_q;
    done_d     = done_q;
    fail_d     = fail_q;

    if (!run_i) begin
      ones_d     = '0;
      distance_d = '0;
      moved_d    = 1'b0;
      up_d       = 1'b0;
      done_d     = 1'b0;
      fail_d     = 1'b0;
    end else if (!done_q && count_i) begin
      ones_d = total;
      if (last_i && overrun_i) begin
        // A limit write shortened the window under its count, so the window is dropped.
        ones_d = '0;
      end else if (last_i) begin
        ones_d = '0;
        if (!above && !below) begin
          done_d = 1'b1;
        end else if (!moved_q || above == up_q) begin
          // majority holds
          if (at_end) begin
            done_d = 1'b1;
            fail_d = 1'b1;
          end else begin
            trim_d     = above ? trim_q + 7'sd1 : trim_q - 7'sd1;
            distance_d = distance;
            moved_d    = 1'b1;
            up_d       = above;
          end
        end else begin
          // first reversal, keep the code nearer half
          done_d = 1'b1;
          if (distance_q < distance) begin
            trim_d = up_q ? trim_q - 7'sd1 : trim_q + 7'sd1;
          end
        end
      end
    end

    if (clear_i) begin
      trim_d = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      trim_q     <= '0;
      ones_q     <= '0;
      distance_q <= '0;
      moved_q    <= 1'b0;
      up_q       <= 1'b0;
      done_q     <= 1'b0;
      fail_q     <= 1'b0;
    end else begin
      trim_q     <= trim_d;
      ones_q     <= ones_d;
      distance_q <= distance_d;
      moved_q    <= moved_d;
      up_q       <= up_d;
      done_q     <= done_d;
      fail_q     <= fail_d;
    end
  end

  assign trim_o = trim_q;
  assign done_o = done_q;
  assign fail_o = fail_q;

endmodule
