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
  input  logic        lms_starved_i,  // tap or boost frozen for want of a sign
  input  logic        level_pinned_i, // level frozen against an end code
  input  logic        idle_quiet_i,   // a check window without err ones
  input  logic        idle_live_i,    // a check window with err ones

  output logic        clear_o,        // codes back to their start values
  output logic        trim_clear_o,   // trims back to zero after a live line
  output logic        cal_run_o,
  output logic        lms_run_o,
  output logic        level_run_o,    // level alone after the second calibration
  output logic        check_run_o,    // far-end idle check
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
    StLevel   = 4'd8,  // level again, at the second calibration's trims
    StCheck1  = 4'd9,  // far-end idle check after a calibration
    StCheck2  = 4'd10
  } state_e;

  state_e      state_q, state_d;
  logic        busy_q, busy_d;
  logic        done_q, done_d;
  logic        cal_timeout_q, cal_timeout_d;
  logic        lms_timeout_q, lms_timeout_d;
  logic        converged_q, converged_d;
  logic        stuck_q, stuck_d;          // a loop frozen pinned or starved
  logic        no_idle_q, no_idle_d;      // calibration timed out before idle was confirmed
  logic        confirmed_q, confirmed_d;  // the check before this calibration found the far end idle
  logic [2:0]  slicers_q, slicers_d;
  logic [19:0] phase_q, phase_d;      // cycles in the current step
  logic [19:0] cal_q, cal_d;          // cycles in one pass's calibrations and checks
  logic [19:0] lms_q, lms_d;          // cycles in both LMS steps, for one time-out
  logic [31:0] timer_q, timer_d;

  logic start, cal_end, cal_expired, lms_expired;

  // START restarts from the top in any step, also when SOFT_RESET comes in the same write.
  assign start       = start_i;
  assign cal_end     = &cal_done_i;
  assign cal_expired = cal_q >= limit_cal_i;
  assign lms_expired = lms_q >= limit_lms_i;

  always_comb begin
    state_d       = state_q;
    busy_d        = busy_q;
    done_d        = done_q;
    cal_timeout_d = cal_timeout_q;
    lms_timeout_d = lms_timeout_q;
    converged_d   = converged_q;
    stuck_d       = stuck_q;
    no_idle_d     = no_idle_q;
    confirmed_d   = confirmed_q;
    slicers_d     = slicers_q;
    phase_d       = phase_q + 20'd1;
    cal_d         = cal_q + 20'd1;
    lms_d         = lms_q;
    timer_d       = busy_q ? timer_q + 32'd1 : timer_q;

    if (soft_reset_i || start) begin
      state_d       = StIdle;
      busy_d        = start;
      done_d        = 1'b0;
      cal_timeout_d = 1'b0;
      lms_timeout_d = 1'b0;
      converged_d   = 1'b0;
      stuck_d       = 1'b0;
      no_idle_d     = 1'b0;
      confirmed_d   = 1'b0;
      slicers_d     = '0;
      phase_d       = '0;
      cal_d         = '0;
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
          cal_d = '0;
          if (phase_q >= {4'd0, wait_idle_i}) begin
            state_d     = StCal2;
            if (state_q == StQuiet1) begin
              state_d = StCal1;
            end
            phase_d     = '0;
            confirmed_d = 1'b0;
          end
        end

        // Each pass calibrates, checks that the far end is idle, and calibrates once more from
        // the trims it found, so the trims kept come from a calibration that began after a
        // clean check. A check that sees err ones sends the pass back to calibrate from zero
        // trims, because trims found on a live line carry the error slicer up the data and
        // would soon hide the line from the check.
        StCal1, StCal2: begin
          if (cal_end && cal_fail_i == '0) begin
            state_d = StCheck2;
            if (state_q == StCal1) begin
              state_d = StCheck1;
            end
            phase_d = '0;
          end else if (cal_end || cal_expired) begin
            state_d       = StIdle;
            busy_d        = 1'b0;
            done_d        = 1'b1;
            cal_timeout_d = 1'b1;
            no_idle_d     = ~confirmed_q & ~cal_end;
            slicers_d     = (confirmed_q || cal_end) ? cal_fail_i | ~cal_done_i : '0;
          end
        end

        StCheck1, StCheck2: begin
          if (cal_expired) begin
            state_d       = StIdle;
            busy_d        = 1'b0;
            done_d        = 1'b1;
            cal_timeout_d = 1'b1;
            no_idle_d     = 1'b1;
          end else if (idle_quiet_i && confirmed_q) begin
            state_d = StResume2;
            if (state_q == StCheck1) begin
              state_d = StResume1;
            end
            phase_d = '0;
          end else if (idle_quiet_i || idle_live_i) begin
            state_d     = StCal2;
            if (state_q == StCheck1) begin
              state_d = StCal1;
            end
            phase_d     = '0;
            confirmed_d = idle_quiet_i;
          end
        end

        StResume1, StResume2: begin
          if (phase_q >= {4'd0, wait_resume_i}) begin
            state_d = StLevel;
            if (state_q == StResume1) begin
              state_d = StLms;
            end
            phase_d = '0;
          end
        end

        StLms, StLevel: begin
          lms_d = lms_q + 20'd1;
          if (state_q == StLms && lms_converged_i && lms_starved_i) begin
            state_d = StIdle;
            busy_d  = 1'b0;
            done_d  = 1'b1;
            stuck_d = 1'b1;
          end else if (state_q == StLms && lms_converged_i) begin
            state_d = StQuiet2;
            phase_d = '0;
          end else if (state_q == StLevel && level_done_i) begin
            state_d     = StIdle;
            busy_d      = 1'b0;
            done_d      = 1'b1;
            converged_d = ~level_pinned_i;
            stuck_d     = level_pinned_i;
          end else if (lms_expired) begin
            state_d       = StIdle;
            busy_d        = 1'b0;
            done_d        = 1'b1;
            lms_timeout_d = 1'b1;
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
      stuck_q       <= 1'b0;
      no_idle_q     <= 1'b0;
      confirmed_q   <= 1'b0;
      slicers_q     <= '0;
      phase_q       <= '0;
      cal_q         <= '0;
      lms_q         <= '0;
      timer_q       <= '0;
    end else begin
      state_q       <= state_d;
      busy_q        <= busy_d;
      done_q        <= done_d;
      cal_timeout_q <= cal_timeout_d;
      lms_timeout_q <= lms_timeout_d;
      converged_q   <= converged_d;
      stuck_q       <= stuck_d;
      no_idle_q     <= no_idle_d;
      confirmed_q   <= confirmed_d;
      slicers_q     <= slicers_d;
      phase_q       <= phase_d;
      cal_q         <= cal_d;
      lms_q         <= lms_d;
      timer_q       <= timer_d;
    end
  end

  // OUTPUTS
  assign clear_o      = soft_reset_i | start;
  assign trim_clear_o = check_run_o & idle_live_i & ~cal_expired;
  assign cal_run_o    = (state_q == StCal1) || (state_q == StCal2);
  assign lms_run_o    = state_q == StLms;
  assign level_run_o  = state_q == StLevel;
  assign check_run_o  = (state_q == StCheck1) || (state_q == StCheck2);
  assign idle_req_o   = (state_q == StQuiet1) || (state_q == StCal1) || (state_q == StCheck1) ||
                        (state_q == StQuiet2) || (state_q == StCal2) || (state_q == StCheck2);
  assign status_o     = {16'd0, no_idle_q, stuck_q, slicers_q, converged_q, lms_timeout_q,
                        cal_timeout_q, state_q, 2'd0, done_q, busy_q};
  assign timer_o      = timer_q;

endmodule
