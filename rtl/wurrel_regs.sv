// APB register block of the receiver logic.
module wurrel_regs (
  input  logic        clk_i,
  input  logic        rst_ni,

  input  logic        psel_i,
  input  logic        penable_i,
  input  logic        pwrite_i,
  input  logic [7:0]  paddr_i,
  input  logic [31:0] pwdata_i,
  output logic [31:0] prdata_o,

  input  logic [31:0] status_i,
  input  logic [31:0] timer_i,
  input  logic [3:0]  boost_i,        // codes at the outputs, for read back
  input  logic [5:0]  tap_i,
  input  logic [5:0]  level_i,
  input  logic [6:0]  trim_even_i,    // sign-magnitude
  input  logic [6:0]  trim_odd_i,
  input  logic [6:0]  trim_error_i,

  output logic        start_o,
  output logic        soft_reset_o,
  output logic        override_o,
  output logic        idle_req_o,
  output logic        cal_o,
  output logic [3:0]  boost_o,        // manual codes
  output logic [5:0]  tap_o,
  output logic [5:0]  level_o,
  output logic [6:0]  trim_even_o,
  output logic [6:0]  trim_odd_o,
  output logic [6:0]  trim_error_o,

  output logic [19:0] limit_cal_o,
  output logic [19:0] limit_lms_o,
  output logic [15:0] wait_idle_o,
  output logic [15:0] wait_resume_o,
  output logic [3:0]  window_o,
  output logic [3:0]  level_length_o,
  output logic [3:0]  tap_length_o,
  output logic [3:0]  boost_length_o,
  output logic [3:0]  reversals_o,
  output logic [7:0]  end_hold_o,
  output logic [3:0]  settle_o
);

  // ADDRESSES
  localparam logic [7:0] AddrCtrl      = 8'h00;
  localparam logic [7:0] AddrStatus    = 8'h04;
  localparam logic [7:0] AddrCodes0    = 8'h08;
  localparam logic [7:0] AddrCodes1    = 8'h0C;
  localparam logic [7:0] AddrLimitCal  = 8'h10;
  localparam logic [7:0] AddrLimitLms  = 8'h14;
  localparam logic [7:0] AddrLimitWait = 8'h18;
  localparam logic [7:0] AddrLimitLoop = 8'h1C;
  localparam logic [7:0] AddrTimer     = 8'h20;

  // RESET VALUES
  // Both time-outs lie past 100 us at 375 MHz, so a training that ends on one also fails its
  // training time.
  localparam logic [19:0] LimitCalReset  = 20'd40000;
  localparam logic [19:0] LimitLmsReset  = 20'd40000;
  localparam logic [31:0] LimitWaitReset = {16'd1024, 16'd1024};
  // settle, end hold, reversals, boost, tap, level, window
  // Every LMS block is 32 words or more. The error slicer takes every eighth bit, so a block of
  // 128 captures visits each bit of the PRBS-7 period once, where a shorter one repeats a fixed
  // part of the pattern from block to block and locks the loop on a wrong code.
  localparam logic [31:0] LimitLoopReset = {4'd8, 8'd8, 4'd6, 4'd6, 4'd5, 4'd5, 4'd6};

  // WRITE
  logic        write, read;
  logic        start_q, soft_reset_q, override_q, idle_req_q, cal_q;
  logic [3:0]  boost_q;
  logic [5:0]  tap_q, level_q;
  logic [6:0]  trim_even_q, trim_odd_q, trim_error_q;
  logic [19:0] limit_cal_q, limit_lms_q;
  logic [31:0] limit_wait_q, limit_loop_q;
  logic [31:0] prdata_q, read_data;

  assign write = psel_i & penable_i & pwrite_i;
  assign read  = psel_i & ~penable_i & ~pwrite_i;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      start_q      <= 1'b0;
      soft_reset_q <= 1'b0;
      override_q   <= 1'b0;
      idle_req_q   <= 1'b0;
      cal_q        <= 1'b0;
      boost_q      <= 4'd15;
      tap_q        <= '0;
      level_q      <= '0;
      trim_even_q  <= '0;
      trim_odd_q   <= '0;
      trim_error_q <= '0;
      limit_cal_q  <= LimitCalReset;
      limit_lms_q  <= LimitLmsReset;
      limit_wait_q <= LimitWaitReset;
      limit_loop_q <= LimitLoopReset;
      prdata_q     <= '0;
    end else begin
      start_q      <= write && paddr_i == AddrCtrl && pwdata_i[0];
      soft_reset_q <= write && paddr_i == AddrCtrl && pwdata_i[1];
      if (write) begin
        case (paddr_i)
          AddrCtrl: begin
            override_q <= pwdata_i[2];
            idle_req_q <= pwdata_i[3];
            cal_q      <= pwdata_i[4];
          end
          AddrCodes0: begin
            boost_q <= pwdata_i[3:0];
            tap_q   <= pwdata_i[13:8];
            level_q <= pwdata_i[21:16];
          end
          AddrCodes1: begin
            trim_even_q  <= pwdata_i[6:0];
            trim_odd_q   <= pwdata_i[14:8];
            trim_error_q <= pwdata_i[22:16];
          end
          AddrLimitCal:  limit_cal_q  <= pwdata_i[19:0];
          AddrLimitLms:  limit_lms_q  <= pwdata_i[19:0];
          AddrLimitWait: limit_wait_q <= pwdata_i;
          AddrLimitLoop: limit_loop_q <= pwdata_i;
          default: ;
        endcase
      end
      if (read) begin
        prdata_q <= read_data;
      end
    end
  end

  // READ
  always_comb begin
    case (paddr_i)
      AddrCtrl:      read_data = {27'd0, cal_q, idle_req_q, override_q, 2'd0};
      AddrStatus:    read_data = status_i;
      AddrCodes0:    read_data = {10'd0, level_i, 2'd0, tap_i, 4'd0, boost_i};
      AddrCodes1:    read_data = {9'd0, trim_error_i, 1'd0, trim_odd_i, 1'd0, trim_even_i};
      AddrLimitCal:  read_data = {12'd0, limit_cal_q};
      AddrLimitLms:  read_data = {12'd0, limit_lms_q};
      AddrLimitWait: read_data = limit_wait_q;
      AddrLimitLoop: read_data = limit_loop_q;
      AddrTimer:     read_data = timer_i;
      default:       read_data = '0;
    endcase
  end

  // OUTPUTS
  assign prdata_o       = prdata_q;
  assign start_o        = start_q;
  assign soft_reset_o   = soft_reset_q;
  assign override_o     = override_q;
  assign idle_req_o     = idle_req_q;
  assign cal_o          = cal_q;
  assign boost_o        = boost_q;
  assign tap_o          = tap_q;
  assign level_o        = level_q;
  assign trim_even_o    = trim_even_q;
  assign trim_odd_o     = trim_odd_q;
  assign trim_error_o   = trim_error_q;
  assign limit_cal_o    = limit_cal_q;
  assign limit_lms_o    = limit_lms_q;
  assign wait_idle_o    = limit_wait_q[15:0];
  assign wait_resume_o  = limit_wait_q[31:16];
  assign window_o       = limit_loop_q[3:0];
  assign level_length_o = limit_loop_q[7:4];
  assign tap_length_o   = limit_loop_q[11:8];
  assign boost_length_o = limit_loop_q[15:12];
  assign reversals_o    = limit_loop_q[19:16];
  assign end_hold_o     = limit_loop_q[27:20];
  assign settle_o       = limit_loop_q[31:28];

endmodule
