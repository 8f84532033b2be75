// Reset test that counts the output bits of wurrel_dig left unknown by reset.
`timescale 1ps / 1ps

module reset_tb;

  localparam int Seed = 20240611;
  localparam int OutputBits = 109;

  logic        clk_1g5, rst_n, err, psel, penable, pwrite;
  logic [7:0]  d, paddr;
  logic [31:0] pwdata;

  logic        clk_word, pready, cal, idle_req;
  logic [31:0] word, prdata;
  logic [3:0]  word_err, b;
  logic [5:0]  t, l;
  logic [6:0]  re, ro, rx;

  wurrel_dig dut (
    .clk_1g5_i  (clk_1g5),
    .rst_ni     (rst_n),
    .d_i        (d),
    .err_i      (err),
    .clk_word_o (clk_word),
    .word_o     (word),
    .word_err_o (word_err),
    .psel_i     (psel),
    .penable_i  (penable),
    .pwrite_i   (pwrite),
    .paddr_i    (paddr),
    .pwdata_i   (pwdata),
    .prdata_o   (prdata),
    .pready_o   (pready),
    .b_o        (b),
    .t_o        (t),
    .l_o        (l),
    .re_o       (re),
    .ro_o       (ro),
    .rx_o       (rx),
    .cal_o      (cal),
    .idle_req_o (idle_req)
  );

  logic [OutputBits-1:0] outputs, unknown;
  int seed, count;

  assign outputs = {clk_word, word, word_err, prdata, pready, b, t, l, re, ro, rx, cal, idle_req};

  task automatic check_outputs;
    for (int i = 0; i < OutputBits; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown[i] = 1'b1;
      end
    end
  endtask

  task automatic randomize_inputs;
    d       = 8'($random(seed));
    err     = 1'($random(seed));
    psel    = 1'($random(seed));
    penable = 1'($random(seed));
    pwrite  = 1'($random(seed));
    paddr   = 8'($random(seed));
    pwdata  = 32'($random(seed));
  endtask

  initial begin
    seed    = Seed;
    unknown = '0;

    // RESET WITH UNKNOWN INPUTS
    rst_n   = 1'b0;
    clk_1g5 = 1'bx;
    d       = 'x;
    err     = 1'bx;
    psel    = 1'bx;
    penable = 1'bx;
    pwrite  = 1'bx;
    paddr   = 'x;
    pwdata  = 'x;
    #5000;
    check_outputs();

    // RESET WITH RANDOM INPUTS AND A RUNNING CLOCK
    for (int cycle = 0; cycle < 32; cycle++) begin
      clk_1g5 = 1'b0;
      randomize_inputs();
      #333;
      clk_1g5 = 1'b1;
      #333;
    end
    check_outputs();

    // RELEASE WITH KNOWN INPUTS
    d       = '0;
    err     = 1'b0;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = '0;
    pwdata  = '0;
    clk_1g5 = 1'b0;
    #333;
    rst_n = 1'b1;
    for (int cycle = 0; cycle < 64; cycle++) begin
      clk_1g5 = 1'b1;
      #333;
      clk_1g5 = 1'b0;
      #333;
    end
    check_outputs();

    count = 0;
    for (int i = 0; i < OutputBits; i++) begin
      count += int'(unknown[i]);
    end
    $display("reset_unknown_bits = %0d", count);
    $finish(0);
  end

endmodule
