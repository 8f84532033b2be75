// Capture of the demux bits at 1.5 GHz and their assembly into 32-bit words.
module wurrel_capture (
  input  logic        clk_1g5_i,
  input  logic        rst_1g5_ni,
  input  logic        rst_word_ni,
  input  logic [7:0]  d_i,
  input  logic        err_i,
  output logic        clk_word_o,
  output logic [31:0] word_o,
  output logic [3:0]  word_err_o
);

  // CAPTURE AND DIVIDE
  logic [1:0]      phase_q;
  logic [3:0][8:0] capture_q;  // {err, d}, [0] newest
  logic [3:0][8:0] hold_q;     // {err, d}, [0] oldest

  // The hold register loads on the edge that takes phase_q from 3 to 0, which is the falling
  // edge of clk_word. It is then stable for two 1.5 GHz cycles on either side of the rising
  // edge of clk_word that samples it, so the crossing has 1.3 ns of setup and of hold less
  // the clock-to-output delay of phase_q[1].
  always_ff @(posedge clk_1g5_i or negedge rst_1g5_ni) begin
    if (!rst_1g5_ni) begin
      phase_q   <= '0;
      capture_q <= '0;
      hold_q    <= '0;
    end else begin
      phase_q   <= phase_q + 2'd1;
      capture_q <= {capture_q[2:0], err_i, d_i};
      if (phase_q == 2'd3) begin
        hold_q <= {capture_q[0], capture_q[1], capture_q[2], capture_q[3]};
      end
    end
  end

  // WORD CLOCK
  // The flow defines clk_word on this buffer's output, because the tree builder fails on a
  // generated clock at a register's own output.
`ifdef WURREL_ASAP7
  BUFx4_ASAP7_75t_R u_clk_word_buffer (
    .A (phase_q[1]),
    .Y (clk_word_o)
  );
`else
  assign clk_word_o = phase_q[1];
`endif

  // WORD
  logic [31:0] word_q;
  logic [3:0]  word_err_q;

  always_ff @(posedge clk_word_o or negedge rst_word_ni) begin
    if (!rst_word_ni) begin
      word_q     <= '0;
      word_err_q <= '0;
    end else begin
      word_q     <= {hold_q[3][7:0], hold_q[2][7:0], hold_q[1][7:0], hold_q[0][7:0]};
      word_err_q <= {hold_q[3][8], hold_q[2][8], hold_q[1][8], hold_q[0][8]};
    end
  end

  assign word_o     = word_q;
  assign word_err_o = word_err_q;

endmodule
