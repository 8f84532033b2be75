// One sign-sign loop that integrates over a block, steps its code by the sign and freezes.
module wurrel_lms_loop #(
  parameter int unsigned      Width  = 6,
  parameter logic [Width-1:0] Init   = '0,
  parameter bit               Banded = 1'b1  // sign from the minority of err outside the band
) (
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic              clear_i,      // code back to Init
  input  logic              run_i,        // low clears everything but the code
  input  logic              sample_i,     // the word inputs are valid
  input  logic signed [3:0] sum_i,        // products of the bits decided 1
  input  logic signed [3:0] err_sum_i,    // products of those with err set
  input  logic [2:0]        ones_i,       // bits decided 1
  input  logic [2:0]        err_ones_i,   // bits decided 1 with err set
  input  logic [3:0]        length_i,     // log2 of the block, words
  input  logic              allow_i,      // loops ahead are frozen, so count toward a freeze
  input  logic              pinned_i,     // level held against an end code
  input  logic [3:0]        reversals_i,
  input  logic [7:0]        end_hold_i,
  output logic [Width-1:0]  code_o,
  output logic              frozen_o,
  output logic              settled_o,    // has reversed, pressed against an end or starved
  output logic              pressed_o,    // last request was against an end code
  output logic              end_frozen_o, // frozen against an end code
  output logic              starved_o,    // frozen for want of a sign
  output logic              step_o
);

  localparam logic [Width-1:0] CodeMax = '1;

  logic [Width-1:0]   code_q, code_d;
  logic signed [18:0] acc_q, acc_d;
  logic signed [18:0] err_acc_q, err_acc_d;     // products of the bits with err set
  logic [17:0]        ones_q, ones_d;
  logic [17:0]        err_ones_q, err_ones_d;
  logic [15:0]        words_q, words_d;         // words integrated in the block
  logic               moved_q, moved_d;
  logic               up_q, up_d;               // direction of the last step
  logic [3:0]         reversals_q, reversals_d;
  logic [7:0]         holds_q, holds_d;         // step requests against an end code
  logic [7:0]         idle_q, idle_d;           // blocks in a row with no request
  logic [15:0]        held_q, held_d;           // cycles at this code
  logic [Width-1:0]   other_q, other_d;         // the code before this one
  logic [15:0]        other_held_q, other_held_d;
  logic               frozen_q, frozen_d;
  logic               settled_q, settled_d;
  logic               pressed_q, pressed_d;
  logic               end_frozen_q, end_frozen_d;
  logic               starved_q, starved_d;

  // BLOCK SIGN
  // With err nearly always 0 or 1 the full sum is mostly the imbalance of the data itself, and
  // only the few bits on the other side of the level tell which way to step. So below 1/8 or
  // above 7/8 of err ones the block takes its sign from that minority alone.
  logic signed [18:0] acc_sum, err_acc_sum, sign_sum;
  logic [17:0]        ones_sum, err_ones_sum, err_zeros_sum;
  logic               few_ones, few_zeros;

  assign acc_sum       = acc_q + {{15{sum_i[3]}}, sum_i};
  assign err_acc_sum   = err_acc_q + {{15{err_sum_i[3]}}, err_sum_i};
  assign ones_sum      = ones_q + {15'd0, ones_i};
  assign err_ones_sum  = err_ones_q + {15'd0, err_ones_i};
  assign err_zeros_sum = ones_sum - err_ones_sum;
  assign few_ones      = Banded && {err_ones_sum, 3'd0} < {3'd0, ones_sum};
  assign few_zeros     = Banded && {err_zeros_sum, 3'd0} < {3'd0, ones_sum};

  always_comb begin
    if (few_ones) begin
      sign_sum = err_acc_sum;
    end else if (few_zeros) begin
      sign_sum = acc_sum - err_acc_sum;
    end else begin
      sign_sum = acc_sum;
    end
  end

  // STEP REQUEST
  // A block whose sign sum is zero asks for nothing.
  logic [15:0]      block_last;
  logic [Width-1:0] code_next;
  logic             decide, request, up, at_end, reversal, last_reversal, last_hold, starved;

  // A block ends at its last word or beyond, so a limit written while the loop runs can
  // never leave the count to run on until it wraps.
  assign block_last    = (16'd1 << length_i) - 16'd1;
  assign decide        = run_i & ~frozen_q & sample_i & (words_q >= block_last);
  assign request       = decide & (sign_sum != '0);
  assign up            = ~sign_sum[18];
  assign code_next     = up ? code_q + 1'b1 : code_q - 1'b1;
  assign at_end        = up ? (code_q == CodeMax) : (code_q == '0);
  assign reversal      = moved_q & (up != up_q);
  assign last_reversal = allow_i & reversal &
                         ({1'b0, reversals_q} + 5'd1 >= {1'b0, reversals_i});
  assign last_hold     = allow_i & ({1'b0, holds_q} + 9'd1 >= {1'b0, end_hold_i});

  // A banded loop that gets no sign for a set count of blocks while the level is held at an
  // end code has nothing left to learn, so it stops at its code rather than wait for the
  // LMS time-out.
  assign starved       = Banded & pinned_i & decide & ~request &
                         ({1'b0, idle_q} + 9'd1 >= {1'b0, end_hold_i});

  always_comb begin
    code_d       = code_q;
    acc_d        = acc_q;
    err_acc_d    = err_acc_q;
    ones_d       = ones_q;
    err_ones_d   = err_ones_q;
    words_d      = words_q;
    moved_d      = moved_q;
    up_d         = up_q;
    reversals_d  = reversals_q;
    holds_d      = holds_q;
    idle_d       = idle_q;
    held_d       = held_q;
    other_d      = other_q;
    other_held_d = other_held_q;
    frozen_d     = frozen_q;
    settled_d    = settled_q;
    pressed_d    = pressed_q;
    end_frozen_d = end_frozen_q;
    starved_d    = starved_q;

    if (!run_i) begin
      acc_d        = '0;
      err_acc_d    = '0;
      ones_d       = '0;
      err_ones_d   = '0;
      words_d      = '0;
      moved_d      = 1'b0;
      up_d         = 1'b0;
      reversals_d  = '0;
      holds_d      = '0;
      idle_d       = '0;
      held_d       = '0;
      other_held_d = '0;
      frozen_d     = 1'b0;
      settled_d    = 1'b0;
      pressed_d    = 1'b0;
      end_frozen_d = 1'b0;
      starved_d    = 1'b0;
    end else if (!frozen_q) begin
      // occupancy, counted only once the loops ahead are frozen
      if (!allow_i) begin
        reversals_d  = '0;
        holds_d      = '0;
        held_d       = '0;
        other_held_d = '0;
      end else if (held_q != '1) begin
        held_d = held_q + 16'd1;
      end

      if (sample_i) begin
        acc_d      = decide ? '0 : acc_sum;
        err_acc_d  = decide ? '0 : err_acc_sum;
        ones_d     = decide ? '0 : ones_sum;
        err_ones_d = decide ? '0 : err_ones_sum;
        words_d    = decide ? '0 : words_q + 16'd1;
      end

      if (decide && !request && idle_q != '1) begin
        idle_d = idle_q + 8'd1;
      end else if (request) begin
        idle_d = '0;
      end

      if (starved) begin
        settled_d = 1'b1;
        if (allow_i) begin
          frozen_d  = 1'b1;
          starved_d = 1'b1;
        end
      end else if (request && at_end) begin
        settled_d = 1'b1;
        pressed_d = 1'b1;
        if (last_hold) begin
          frozen_d     = 1'b1;
          end_frozen_d = 1'b1;
        end else if (allow_i) begin
          holds_d = holds_q + 8'd1;
        end
      end else if (request && last_reversal) begin
        // freeze at whichever of the two codes was held longer
        settled_d = 1'b1;
        frozen_d  = 1'b1;
        if (other_held_q > held_q) begin
          code_d = other_q;
        end
      end else if (request) begin
        code_d    = code_next;
        other_d   = code_q;
        holds_d   = '0;
        moved_d   = 1'b1;
        up_d      = up;
        pressed_d = 1'b0;
        if (reversal) begin
          // back to the code before, which keeps the time it has held
          settled_d    = 1'b1;
          held_d       = other_held_q;
          other_held_d = held_q;
          if (allow_i) begin
            reversals_d = reversals_q + 4'd1;
          end
        end else begin
          held_d       = '0;
          other_held_d = held_q;
        end
        if (!allow_i) begin
          held_d       = '0;
          other_held_d = '0;
        end
      end
    end

    if (clear_i) begin
      code_d = Init;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      code_q       <= Init;
      acc_q        <= '0;
      err_acc_q    <= '0;
      ones_q       <= '0;
      err_ones_q   <= '0;
      words_q      <= '0;
      moved_q      <= 1'b0;
      up_q         <= 1'b0;
      reversals_q  <= '0;
      holds_q      <= '0;
      idle_q       <= '0;
      held_q       <= '0;
      other_q      <= Init;
      other_held_q <= '0;
      frozen_q     <= 1'b0;
      settled_q    <= 1'b0;
      pressed_q    <= 1'b0;
      end_frozen_q <= 1'b0;
      starved_q    <= 1'b0;
    end else begin
      code_q       <= code_d;
      acc_q        <= acc_d;
      err_acc_q    <= err_acc_d;
      ones_q       <= ones_d;
      err_ones_q   <= err_ones_d;
      words_q      <= words_d;
      moved_q      <= moved_d;
      up_q         <= up_d;
      reversals_q  <= reversals_d;
      holds_q      <= holds_d;
      idle_q       <= idle_d;
      held_q       <= held_d;
      other_q      <= other_d;
      other_held_q <= other_held_d;
      frozen_q     <= frozen_d;
      settled_q    <= settled_d;
      pressed_q    <= pressed_d;
      end_frozen_q <= end_frozen_d;
      starved_q    <= starved_d;
    end
  end

  assign code_o       = code_q;
  assign frozen_o     = frozen_q;
  assign settled_o    = settled_q;
  assign pressed_o    = pressed_q;
  assign end_frozen_o = end_frozen_q;
  assign starved_o    = starved_q;
  assign step_o       = request & ~at_end;

endmodule
