// ---------------------------------------------------------------------------
// dcc_control.sv  Acquisition, search and tracking state machine
// ---------------------------------------------------------------------------

module dcc_control
  import dcc_pkg::*;
#(
  parameter int ACQ_TIMEOUT = 8,
  parameter int FAIL_RETRY  = 64
) (
  input  logic        clk,
  input  logic        reset_n,

  input  logic        late,
  input  logic        seen,
  input  logic        done,
  input  logic [67:0] tdc,

  input  logic        cfg_enable,
  input  logic        cfg_standby,
  input  logic        cfg_hold,
  input  logic        cfg_manual,
  input  logic        relock_request,
  input  logic [4:0]  manual_coarse,
  input  logic [4:0]  manual_fine,
  input  logic [7:0]  fixed,

  output logic [31:0] coarse,
  output logic [15:0] fine,
  output logic        load,
  output logic        load_now,
  output logic        acquire,
  output logic        run,
  output logic        bias_en,

  output logic [4:0]  coarse_code,
  output logic [4:0]  fine_code,
  output logic [7:0]  tdc_position,
  output logic        locked,
  output logic        cal_fail,
  output logic        acquiring,
  output logic        in_standby,
  output logic        lock_lost_toggle
);

  localparam logic [9:0] DELAY_TOP = 10'(COARSE_TOP * 16 + FINE_TOP);

  // -------------------------------------------------------------------------
  // State
  // -------------------------------------------------------------------------

  state_t     state,          state_next;
  acq_phase_t acq_phase,      acq_phase_next;
  logic [7:0] acq_timer,      acq_timer_next;
  logic       acq_retry,      acq_retry_next;
  logic [4:0] acq_coarse,     acq_coarse_next;
  logic       resume,         resume_next;
  logic [4:0] kept_coarse,    kept_coarse_next;
  logic [4:0] kept_fine,      kept_fine_next;
  logic [3:0] step,           step_next;
  logic       tracking,       tracking_next;
  logic       last_up,        last_up_next;
  logic       have_direction, have_direction_next;
  logic [1:0] changes,        changes_next;
  logic [2:0] same_count,     same_count_next;
  logic [2:0] end_count,      end_count_next;
  logic [6:0] fail_timer,     fail_timer_next;
  logic       manual_active,  manual_active_next;

  logic [4:0] coarse_code_next;
  logic [4:0] fine_code_next;
  logic [7:0] tdc_position_next;
  logic       load_next;
  logic       load_now_next;
  logic       acquire_next;
  logic       run_next;
  logic       cal_fail_next;
  logic       lock_lost_next;

  // -------------------------------------------------------------------------
  // Encoder
  // -------------------------------------------------------------------------

  logic        found;
  logic [10:0] elapsed;
  logic [4:0]  coarse_found;

  dcc_encoder u_encoder (
    .tdc        (tdc),
    .acq_coarse (acq_coarse),
    .fixed      (fixed),
    .found      (found),
    .elapsed    (elapsed),
    .coarse     (coarse_found)
  );

  // -------------------------------------------------------------------------
  // Next state
  // -------------------------------------------------------------------------

  logic       start_full;
  logic       start_resume;
  logic       no_pulse;
  logic       fail_now;
  logic       go_standby;
  logic       decide;
  logic       up;
  logic       changed;
  logic [9:0] delay;
  logic [5:0] fine_sum;
  logic [5:0] fine_diff;
  logic [2:0] same_step;
  logic [1:0] changes_step;

  always_comb begin
    state_next          = state;
    acq_phase_next      = acq_phase;
    acq_timer_next      = acq_timer;
    acq_retry_next      = acq_retry;
    acq_coarse_next     = acq_coarse;
    resume_next         = resume;
    kept_coarse_next    = kept_coarse;
    kept_fine_next      = kept_fine;
    step_next           = step;
    tracking_next       = tracking;
    last_up_next        = last_up;
    have_direction_next = have_direction;
    changes_next        = changes;
    same_count_next     = same_count;
    end_count_next      = end_count;
    fail_timer_next     = fail_timer;
    manual_active_next  = manual_active;
    coarse_code_next    = coarse_code;
    fine_code_next      = fine_code;
    tdc_position_next   = tdc_position;
    load_next           = load;
    run_next            = run;
    cal_fail_next       = cal_fail;
    lock_lost_next      = lock_lost_toggle;
    load_now_next       = 1'b0;
    acquire_next        = 1'b0;

    start_full   = 1'b0;
    start_resume = 1'b0;
    no_pulse     = 1'b0;
    fail_now     = 1'b0;
    go_standby   = 1'b0;
    decide       = 1'b0;
    up           = !late;
    changed      = 1'b0;
    delay        = {1'b0, coarse_code, 4'd0} + {5'd0, fine_code};
    fine_sum     = '0;
    fine_diff    = '0;
    same_step    = '0;
    changes_step = '0;

    // Mode control
    case (state)
      RESET: begin
        if (cfg_standby) go_standby = 1'b1;
        else             start_full = 1'b1;
      end

      ACQUIRE: begin
        if (cfg_standby)
          go_standby = 1'b1;
        else if (relock_request)
          start_full = 1'b1;
        else begin
          case (acq_phase)
            ACQ_REQUEST: begin
              acquire_next   = 1'b1;
              acq_timer_next = '0;
              acq_phase_next = ACQ_WAIT;
            end
            // done comes from flops on p_in, so it is constrained like late
            // and seen rather than synchronised. The done of the previous
            // acquisition falls on the first p_in after acquire, well before
            // this edge.
            default: begin
              if (done) begin
                if (found) begin
                  state_next        = SEARCH;
                  coarse_code_next  = coarse_found;
                  fine_code_next    = (resume && coarse_found == kept_coarse)
                                      ? kept_fine : 5'(FINE_START);
                  step_next         = resume ? 4'd4 : 4'd8;
                  tdc_position_next = (elapsed > 11'd255) ? 8'd255 : 8'(elapsed);
                  load_now_next     = 1'b1;
                  load_next         = 1'b1;
                  run_next          = 1'b1;
                end else begin
                  no_pulse = 1'b1;
                end
              end else if (acq_timer == 8'(ACQ_TIMEOUT - 1)) begin
                no_pulse = 1'b1;
              end else begin
                acq_timer_next = acq_timer + 8'd1;
              end
            end
          endcase
        end
      end

      SEARCH, LOCKED: begin
        if (cfg_standby)
          go_standby = 1'b1;
        else if (relock_request)
          start_full = 1'b1;
        else if (!run)
          run_next = 1'b1;
        else if (!seen)
          run_next = 1'b0;
        else if (cfg_manual) begin
          coarse_code_next   = manual_coarse;
          fine_code_next     = (manual_fine > 5'(FINE_TOP)) ? 5'(FINE_TOP) : manual_fine;
          manual_active_next = 1'b1;
        end else if (manual_active) begin
          manual_active_next  = 1'b0;
          state_next          = SEARCH;
          step_next           = 4'd4;
          tracking_next       = 1'b0;
          have_direction_next = 1'b0;
          changes_next        = '0;
          same_count_next     = '0;
        end else if (!cfg_hold)
          decide = 1'b1;
      end

      STANDBY: begin
        if (!cfg_standby) start_resume = 1'b1;
      end

      FAIL: begin
        if (cfg_standby)
          go_standby = 1'b1;
        else if (relock_request || fail_timer == 7'(FAIL_RETRY - 1))
          start_full = 1'b1;
        else
          fail_timer_next = fail_timer + 7'd1;
      end

      default: start_full = 1'b1;
    endcase

    // Fine and coarse decision
    if (decide) begin
      if (up ? (delay >= DELAY_TOP) : (delay == '0)) begin
        end_count_next = end_count + 3'd1;
        if (end_count == 3'd3) fail_now = 1'b1;
      end else begin
        end_count_next = '0;
        if (up) begin
          fine_sum = {1'b0, fine_code} + {2'd0, step};
          if (delay + {6'd0, step} > DELAY_TOP) begin
            coarse_code_next = 5'(COARSE_TOP);
            fine_code_next   = 5'(FINE_TOP);
          end else if (fine_sum > 6'(FINE_TOP)) begin
            coarse_code_next = coarse_code + 5'd1;
            fine_code_next   = 5'(fine_sum - 6'(FINE_TOP));
          end else begin
            fine_code_next   = 5'(fine_sum);
          end
        end else begin
          fine_diff = {1'b0, fine_code} - {2'd0, step};
          if (fine_code >= 5'(step)) begin
            fine_code_next   = 5'(fine_diff);
          end else if (coarse_code == '0) begin
            fine_code_next   = '0;
          end else begin
            coarse_code_next = coarse_code - 5'd1;
            fine_code_next   = 5'(fine_diff + 6'(FINE_TOP));
          end
        end
      end

      // Search progress, lock and loss of lock
      if (!tracking) begin
        if (step == 4'd1) tracking_next = 1'b1;
        else              step_next     = step >> 1;
      end else begin
        changed      = have_direction && (up != last_up);
        same_step    = (same_count == '0 || changed) ? 3'd1 : same_count + 3'd1;
        changes_step = (changed && changes != 2'd2) ? changes + 2'd1 : changes;
        same_count_next = same_step;
        changes_next    = changes_step;

        if (same_step == 3'd4) begin
          if (state == LOCKED) lock_lost_next = !lock_lost_toggle;
          state_next      = SEARCH;
          step_next       = 4'd4;
          tracking_next   = 1'b0;
          same_count_next = '0;
          changes_next    = '0;
        end else if (state == SEARCH && changes_step == 2'd2) begin
          state_next    = LOCKED;
          cal_fail_next = 1'b0;
        end
      end
      last_up_next        = up;
      have_direction_next = 1'b1;
    end

    // Acquisition with no pulse
    if (no_pulse) begin
      tdc_position_next = '0;
      if (!acq_retry) begin
        acq_retry_next   = 1'b1;
        acq_coarse_next  = 5'(COARSE_RETRY);
        coarse_code_next = 5'(COARSE_RETRY);
        fine_code_next   = '0;
        load_now_next    = 1'b1;
        acq_phase_next   = ACQ_REQUEST;
      end else begin
        fail_now = 1'b1;
      end
    end

    // New acquisition
    if (start_full || start_resume) begin
      state_next       = ACQUIRE;
      acq_phase_next   = ACQ_REQUEST;
      acq_retry_next   = 1'b0;
      acq_coarse_next  = 5'(COARSE_ACQUIRE);
      coarse_code_next = 5'(COARSE_ACQUIRE);
      fine_code_next   = '0;
      load_now_next    = 1'b1;
      load_next        = 1'b0;
      run_next         = 1'b0;
      resume_next      = start_resume;
      fail_timer_next  = '0;
      end_count_next   = '0;
      if (start_resume) begin
        kept_coarse_next = coarse_code;
        kept_fine_next   = fine_code;
      end
    end

    if (fail_now) begin
      state_next      = FAIL;
      run_next        = 1'b0;
      load_next       = 1'b0;
      cal_fail_next   = 1'b1;
      fail_timer_next = '0;
      end_count_next  = '0;
    end

    if (go_standby) begin
      state_next = STANDBY;
      run_next   = 1'b0;
      load_next  = 1'b0;
    end

    // Disabled corrector idles in RESET with its codes kept
    if (!cfg_enable) begin
      state_next    = RESET;
      run_next      = 1'b0;
      load_next     = 1'b0;
      load_now_next = 1'b0;
      acquire_next  = 1'b0;
    end

    // Every search entry clears the decision history
    if (state_next == SEARCH && state != SEARCH && state != LOCKED) begin
      tracking_next       = 1'b0;
      have_direction_next = 1'b0;
      changes_next        = '0;
      same_count_next     = '0;
      end_count_next      = '0;
      manual_active_next  = 1'b0;
    end
  end

  // -------------------------------------------------------------------------
  // Registers
  // -------------------------------------------------------------------------

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state            <= RESET;
      acq_phase        <= ACQ_REQUEST;
      acq_timer        <= '0;
      acq_retry        <= 1'b0;
      acq_coarse       <= 5'(COARSE_ACQUIRE);
      resume           <= 1'b0;
      kept_coarse      <= '0;
      kept_fine        <= '0;
      step             <= 4'd8;
      tracking         <= 1'b0;
      last_up          <= 1'b0;
      have_direction   <= 1'b0;
      changes          <= '0;
      same_count       <= '0;
      end_count        <= '0;
      fail_timer       <= '0;
      manual_active    <= 1'b0;
      coarse_code      <= '0;
      fine_code        <= '0;
      tdc_position     <= '0;
      coarse           <= '0;
      fine             <= '0;
      load             <= 1'b0;
      load_now         <= 1'b0;
      acquire          <= 1'b0;
      run              <= 1'b0;
      bias_en          <= 1'b1;
      cal_fail         <= 1'b0;
      lock_lost_toggle <= 1'b0;
      locked           <= 1'b0;
      acquiring        <= 1'b0;
      in_standby       <= 1'b0;
    end else begin
      state            <= state_next;
      acq_phase        <= acq_phase_next;
      acq_timer        <= acq_timer_next;
      acq_retry        <= acq_retry_next;
      acq_coarse       <= acq_coarse_next;
      resume           <= resume_next;
      kept_coarse      <= kept_coarse_next;
      kept_fine        <= kept_fine_next;
      step             <= step_next;
      tracking         <= tracking_next;
      last_up          <= last_up_next;
      have_direction   <= have_direction_next;
      changes          <= changes_next;
      same_count       <= same_count_next;
      end_count        <= end_count_next;
      fail_timer       <= fail_timer_next;
      manual_active    <= manual_active_next;
      coarse_code      <= coarse_code_next;
      fine_code        <= fine_code_next;
      tdc_position     <= tdc_position_next;
      coarse           <= thermometer32(coarse_code_next);
      fine             <= thermometer16(fine_code_next);
      load             <= load_next;
      load_now         <= load_now_next;
      acquire          <= acquire_next;
      run              <= run_next;
      bias_en          <= cfg_enable;
      cal_fail         <= cal_fail_next;
      lock_lost_toggle <= lock_lost_next;
      locked           <= (state_next == LOCKED);
      acquiring        <= (state_next == ACQUIRE);
      in_standby       <= (state_next == STANDBY);
    end
  end

  // -------------------------------------------------------------------------
  // Thermometer codes
  // -------------------------------------------------------------------------

  function automatic logic [31:0] thermometer32(input logic [4:0] code);
    logic [31:0] bits;
    for (int i = 0; i < 32; i++) bits[i] = (i < int'(code));
    return bits;
  endfunction

  function automatic logic [15:0] thermometer16(input logic [4:0] code);
    logic [15:0] bits;
    for (int i = 0; i < 16; i++) bits[i] = (i < int'(code));
    return bits;
  endfunction

endmodule
