// Training sequencer with a time-out on every step.
module wurrel_seq (
  input  logic        clk_i,
  input  logic        rst_ni,

  input  logic        start_i,
  input  logic        soft_reset_i,
  input  logic [19:0] limit_cal_i,
  input  logic [19:0] limit_lms_i,
  input  logic [15:0] wait_idle_i,
  input  logic [15:0] wait_resume_i,

  input  logic [2:0]  cal_done_i,     // even, odd, error
  input  logic [2:0]  cal_fail_i,
  input  logic        lms_converged_i,
  input  logic        level_done_i,

  output logic        clear_o,        // codes back to their start values
  output logic        cal_run_o,
  output logic        lms_run_o,
  output logic        level_run_o,    // level alone after the second calibration
  output logic        idle_req_o,
  output logic [31:0] status_o,
  output logic [31:0] timer_o
);

  // STEPS
  typedef enum logic [3:0] {
    StIdle    = 4'd0,
    StQuiet1  = 4'd1,  // far end asked to go idle
    StCal1    = 4'd2,  // calibration at the top boost code
    StResume1 = 4'd3,  // far end released
    StLms     = 4'd4,
    StQuiet2  = 4'd5,
    StCal2    = 4'd6,  // calibration at the trained boost code
    StResume2 = 4'd7,
    StLevel   = 4'd8   // level again, at the second calibration's trims
  } state_e;

  state_e      state_q, state_d;
  logic        busy_q, busy_d;
  logic        done_q, done_d;
  logic        cal_timeout_q, cal_timeout_d;
  logic        lms_timeout_q, lms_timeout_d;
  logic        converged_q, converged_d;
  logic [2:0]  slicers_q, slicers_d;
  logic [19:0] phase_q, phase_d;      // cycles in the current step
  logic [19:0] lms_q, lms_d;          // cycles in both LMS steps, for one time-out
  logic [31:0] timer_q, timer_d;

  logic start, cal_end, cal_expired, lms_expired;

  assign start       = start_i & ~busy_q;
  assign cal_end     = &cal_done_i;
  assign cal_expired = phase_q >= limit_cal_i;
  assign lms_expired = lms_q >= limit_lms_i;

  always_comb begin
    state_d       = state_q;
    busy_d        = busy_q;
    done_d        = done_q;
    cal_timeout_d = cal_timeout_q;
    lms_timeout_d = lms_timeout_q;
    converged_d   = converged_q;
    slicers_d     = slicers_q;
    phase_d       = phase_q + 20'd1;
    lms_d         = lms_q;
    timer_d       = busy_q ? timer_q + 32'd1 : timer_q;

    if (soft_reset_i || start) begin
      state_d       = StIdle;
      busy_d        = start;
      done_d        = 1'b0;
      cal_timeout_d = 1'b0;
      lms_timeout_d = 1'b0;
      converged_d   = 1'b0;
      slicers_d     = '0;
      phase_d       = '0;
      lms_d         = '0;
      timer_d       = '0;
      if (start) begin
        state_d = StQuiet1;
      end
    end else begin
      case (state_q)
        StIdle: begin
          phase_d = '0;
        end

        StQuiet1, StQuiet2: begin
          if (phase_q >= {4'd0, wait_idle_i}) begin
            state_d = StCal2;
            if (state_q == StQuiet1) begin
              state_d = StCal1;
            end
            phase_d = '0;
          end
        end

        StCal1, StCal2: begin
          if (cal_end && cal_fail_i == '0) begin
            state_d = StResume2;
            if (state_q == StCal1) begin
              state_d = StResume1;
            end
            phase_d = '0;
          end else if (cal_end || cal_expired) begin
            state_d       = StIdle;
            busy_d        = 1'b0;
            done_d        = 1'b1;
            cal_timeout_d = 1'b1;
            slicers_d     = cal_fail_i | ~cal_done_i;
          end
        end

        StResume1: begin
          if (phase_q >= {4'd0, wait_resume_i}) begin
            state_d = StLms;
            phase_d = '0;
          end
        end

        StLms, StLevel: begin
          lms_d = lms_q + 20'd1;
          if (state_q == StLms && lms_converged_i) begin
            state_d = StQuiet2;
            phase_d = '0;
          end else if (state_q == StLevel && level_done_i) begin
            state_d     = StIdle;
            busy_d      = 1'b0;
            done_d      = 1'b1;
            converged_d = 1'b1;
          end else if (lms_expired) begin
            state_d       = StIdle;
            busy_d        = 1'b0;
            done_d        = 1'b1;
            lms_timeout_d = 1'b1;
          end
        end

        StResume2: begin
          if (phase_q >= {4'd0, wait_resume_i}) begin
            state_d = StLevel;
            phase_d = '0;
          end
        end

        default: ;
      endcase
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q       <= StIdle;
      busy_q        <= 1'b0;
      done_q        <= 1'b0;
      cal_timeout_q <= 1'b0;
      lms_timeout_q <= 1'b0;
      converged_q   <= 1'b0;
      slicers_q     <= '0;
      phase_q       <= '0;
      lms_q         <= '0;
      timer_q       <= '0;
    end else begin
      state_q       <= state_d;
      busy_q        <= busy_d;
      done_q        <= done_d;
      cal_timeout_q <= cal_timeout_d;
      lms_timeout_q <= lms_timeout_d;
      converged_q   <= converged_d;
      slicers_q     <= slicers_d;
      phase_q       <= phase_d;
      lms_q         <= lms_d;
      timer_q       <= timer_d;
    end
  end

  // OUTPUTS
  assign clear_o     = soft_reset_i | start;
  assign cal_run_o   = (state_q == StCal1) || (state_q == StCal2);
  assign lms_run_o   = state_q == StLms;
  assign level_run_o = state_q == StLevel;
  assign idle_req_o  = (state_q == StQuiet1) || (state_q == StCal1) ||
                       (state_q == StQuiet2) || (state_q == StCal2);
  assign status_o    = {18'd0, slicers_q, converged_q, lms_timeout_q, cal_timeout_q, state_q,
                       2'd0, done_q, busy_q};
  assign timer_o     = timer_q;

endmodule
