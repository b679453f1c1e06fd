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
  input  logic [TDC_BITS-1:0] tdc,

  input  logic        cfg_enable,
  input  logic        cfg_standby,
  input  logic        cfg_hold,
  input  logic        cfg_manual,
  input  logic        relock_request,
  input  logic [3:0]  manual_coarse,
  input  logic [4:0]  manual_fine,
  input  logic [7:0]  fixed,

  output logic [15:0] coarse,
  output logic [15:0] fine,
  output logic        load,
  output logic        load_now,
  output logic        acquire,
  output logic        run,
  output logic        bias_en,

  output logic [3:0]  coarse_code,
  output logic [4:0]  fine_code,
  output logic [7:0]  tdc_position,
  output logic        locked,
  output logic        cal_fail,
  output logic        acquiring,
  output logic        in_standby,
  output logic        lock_lost_toggle
);

  // -------------------------------------------------------------------------
  // State
  // -------------------------------------------------------------------------

  state_t     state,          state_next;
  acq_phase_t acq_phase,      acq_phase_next;
  logic [7:0] acq_timer,      acq_timer_next;
  logic       acq_retry,      acq_retry_next;
  logic [3:0] acq_coarse,     acq_coarse_next;
  logic       resume,         resume_next;
  logic       kept_valid,     kept_valid_next;
  logic [3:0] kept_coarse,    kept_coarse_next;
  logic [4:0] kept_fine,      kept_fine_next;
  logic [3:0] step,           step_next;
  logic       tracking,       tracking_next;
  logic       hold,           hold_next;
  logic       paced,          paced_next;
  logic       last_up,        last_up_next;
  logic       have_direction, have_direction_next;
  logic [1:0] reversals,      reversals_next;
  logic [2:0] run_length,     run_length_next;
  logic [2:0] end_count,      end_count_next;
  logic [6:0] fail_timer,     fail_timer_next;
  logic       manual_active,  manual_active_next;

  logic [3:0] coarse_code_next;
  logic [4:0] fine_code_next;
  logic [7:0] tdc_position_next;
  logic       load_next;
  logic       load_set;
  logic       load_clear;
  logic       load_now_next;
  logic       acquire_next;
  logic       run_next;
  logic       cal_fail_next;
  logic       lock_lost_next;

  // -------------------------------------------------------------------------
  // Encoder
  // -------------------------------------------------------------------------

  logic        found;
  logic        wide;
  logic [11:0] elapsed;
  logic [3:0]  coarse_found;
  logic [4:0]  fine_found;

  dcc_encoder u_encoder (
    .tdc        (tdc),
    .acq_coarse (acq_coarse),
    .fixed      (fixed),
    .found      (found),
    .wide       (wide),
    .elapsed    (elapsed),
    .coarse     (coarse_found),
    .fine       (fine_found)
  );

  // Kept fine code against the encoder's remainder
  logic [4:0] kept_distance;
  logic       kept_fine_near;

  assign kept_distance  = (kept_fine > fine_found) ? kept_fine - fine_found
                                                   : fine_found - kept_fine;
  assign kept_fine_near = kept_distance <= 5'(KEPT_WINDOW);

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
  logic       at_end;
  logic       moved;
  logic       losing;
  logic       changed;
  logic [3:0] move_step;
  logic [8:0] delay;
  logic [9:0] delay_moved;

  always_comb begin
    state_next          = state;
    acq_phase_next      = acq_phase;
    acq_timer_next      = acq_timer;
    acq_retry_next      = acq_retry;
    acq_coarse_next     = acq_coarse;
    resume_next         = resume;
    kept_valid_next     = kept_valid;
    kept_coarse_next    = kept_coarse;
    kept_fine_next      = kept_fine;
    step_next           = step;
    tracking_next       = tracking;
    hold_next           = hold;
    paced_next          = paced;
    last_up_next        = last_up;
    have_direction_next = have_direction;
    reversals_next      = reversals;
    run_length_next     = run_length;
    end_count_next      = end_count;
    fail_timer_next     = fail_timer;
    manual_active_next  = manual_active;
    coarse_code_next    = coarse_code;
    fine_code_next      = fine_code;
    tdc_position_next   = tdc_position;
    run_next            = run;
    cal_fail_next       = cal_fail;
    lock_lost_next      = lock_lost_toggle;
    load_next           = 1'b0;
    load_now_next       = 1'b0;
    acquire_next        = 1'b0;

    start_full   = 1'b0;
    start_resume = 1'b0;
    no_pulse     = 1'b0;
    fail_now     = 1'b0;
    go_standby   = 1'b0;
    decide       = 1'b0;
    up           = !late;
    at_end       = 1'b0;
    moved        = 1'b0;
    losing       = 1'b0;
    changed      = 1'b0;
    move_step    = step;
    delay        = {coarse_code, fine_code};
    delay_moved  = '0;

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
                  fine_code_next    = fine_found;
                  step_next         = 4'd8;
                  tdc_position_next = (elapsed > 12'd2047) ? 8'd255 : 8'(elapsed >> 3);
                  load_now_next     = 1'b1;
                  run_next          = 1'b1;

                  // Relock searches from a step of 4, because its start
                  // lies within six fine steps of the target over a drift,
                  // unless the encoder's bin was wide. The kept fine code
                  // serves only at an unchanged coarse code and near the
                  // remainder, because a drift of one coarse step moves the
                  // fine target by a whole step.
                  if (resume && !wide) begin
                    step_next = 4'd4;
                    if (coarse_found == kept_coarse && kept_fine_near)
                      fine_code_next = kept_fine;
                  end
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
          fine_code_next     = manual_fine;
          manual_active_next = 1'b1;
          load_next          = {manual_coarse, manual_fine} != delay;
        end else if (manual_active) begin
          // A manual code can lie anywhere, so its release acquires afresh
          manual_active_next = 1'b0;
          start_full         = 1'b1;
        end else if (!cfg_hold)
          decide = 1'b1;
      end

      STANDBY: begin
        if (!cfg_standby) begin
          if (kept_valid) start_resume = 1'b1;
          else            start_full   = 1'b1;
        end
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

    // Decision
    if (decide && (tracking || paced) && hold) begin
      // The move of the last decision has not been judged yet
      hold_next = 1'b0;
    end else if (decide) begin
      at_end = up ? (delay == 9'(DELAY_TOP)) : (delay == '0);
      if (at_end) begin
        end_count_next = end_count + 3'd1;
        if (end_count == 3'(END_HOLDS - 1)) fail_now = 1'b1;
      end else begin
        end_count_next = '0;
        moved          = 1'b1;
        load_next      = 1'b1;

        // The third move one way in LOCKED is the first of a search from 8
        losing = state == LOCKED && have_direction && up == last_up &&
                 run_length == 3'(LOCK_LOSS_MOVES - 1);
        if (losing) move_step = 4'd8;

        if (up)
          delay_moved = {1'b0, delay} + {6'd0, move_step};
        else
          delay_moved = {1'b0, delay} - {6'd0, move_step};
        if (up && delay_moved > 10'(DELAY_TOP))
          delay_moved = 10'(DELAY_TOP);
        if (!up && {1'b0, delay} < {6'd0, move_step})
          delay_moved = '0;
        {coarse_code_next, fine_code_next} = 9'(delay_moved);
      end

      // Search steps 8, 4, 2, 1, then tracking
      if (!tracking) begin
        if (step == 4'd1) tracking_next = 1'b1;
        else              step_next     = step >> 1;
        hold_next = paced && moved;
      end else if (moved) begin
        hold_next       = 1'b1;
        changed         = have_direction && (up != last_up);
        run_length_next = changed ? 3'd1 : run_length + 3'd1;
        if (changed && reversals != 2'd2) reversals_next = reversals + 2'd1;
        last_up_next        = up;
        have_direction_next = 1'b1;

        // Three moves one way end a lock, because a locked loop's dither and
        // drift make at most two. The search goes on at once, unpaced, from
        // a step of 4.
        if (losing) begin
          lock_lost_next      = !lock_lost_toggle;
          state_next          = SEARCH;
          step_next           = 4'd4;
          tracking_next       = 1'b0;
          paced_next          = 1'b0;
          hold_next           = 1'b0;
          have_direction_next = 1'b0;
          reversals_next      = '0;
          run_length_next     = '0;

        // Six moves one way before lock restart the search, which holds a
        // decision after each move, because a code that acts a cycle late
        // has already misled the first search.
        end else if (run_length_next == 3'(LOSS_MOVES)) begin
          state_next          = SEARCH;
          step_next           = 4'd8;
          tracking_next       = 1'b0;
          paced_next          = 1'b1;
          hold_next           = 1'b1;
          have_direction_next = 1'b0;
          reversals_next      = '0;
          run_length_next     = '0;
        end else if (state == SEARCH && reversals_next == 2'd2) begin
          state_next    = LOCKED;
          cal_fail_next = 1'b0;
        end
      end
    end

    // Acquisition with no pulse: once more from the top, then FAIL
    if (no_pulse) begin
      tdc_position_next = '0;
      if (!acq_retry) begin
        acq_retry_next   = 1'b1;
        acq_coarse_next  = 4'(COARSE_TOP);
        coarse_code_next = 4'(COARSE_TOP);
        fine_code_next   = '0;
        load_now_next    = 1'b1;
        acq_phase_next   = ACQ_REQUEST;
      end else begin
        fail_now = 1'b1;
      end
    end

    // New acquisition, from the top or four codes above the kept code
    if (start_full || start_resume) begin
      state_next       = ACQUIRE;
      acq_phase_next   = ACQ_REQUEST;
      acq_retry_next   = 1'b0;
      acq_coarse_next  = 4'(COARSE_TOP);
      if (start_resume && kept_coarse < 4'(COARSE_TOP - RELOCK_ABOVE))
        acq_coarse_next = kept_coarse + 4'(RELOCK_ABOVE);
      coarse_code_next = acq_coarse_next;
      fine_code_next   = '0;
      load_now_next    = 1'b1;
      run_next         = 1'b0;
      resume_next      = start_resume;
      fail_timer_next  = '0;
      end_count_next   = '0;

      // The line is empty in standby, and the admitted pulse comes a period
      // less the logic path after load_now, so both go out on the exit edge
      if (state == STANDBY) begin
        acquire_next   = 1'b1;
        acq_timer_next = '0;
        acq_phase_next = ACQ_WAIT;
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

    // Standby keeps the codes, which serve the relock only if locked
    if (go_standby) begin
      state_next       = STANDBY;
      run_next         = 1'b0;
      load_next        = 1'b0;
      kept_valid_next  = (state == LOCKED);
      kept_coarse_next = coarse_code;
      kept_fine_next   = fine_code;
      coarse_code_next = coarse_code;
      fine_code_next   = fine_code;
    end

    // Disabled corrector idles in RESET with its codes kept
    if (!cfg_enable) begin
      state_next       = RESET;
      run_next         = 1'b0;
      load_next        = 1'b0;
      load_now_next    = 1'b0;
      acquire_next     = 1'b0;
      kept_valid_next  = 1'b0;
      coarse_code_next = coarse_code;
      fine_code_next   = fine_code;
    end

    // Every search entry clears the decision history
    if (state_next == SEARCH && state != SEARCH && state != LOCKED) begin
      tracking_next       = 1'b0;
      hold_next           = 1'b0;
      paced_next          = 1'b0;
      have_direction_next = 1'b0;
      reversals_next      = '0;
      run_length_next     = '0;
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
      acq_coarse       <= 4'(COARSE_TOP);
      resume           <= 1'b0;
      kept_valid       <= 1'b0;
      kept_coarse      <= '0;
      kept_fine        <= '0;
      step             <= 4'd8;
      tracking         <= 1'b0;
      hold             <= 1'b0;
      paced            <= 1'b0;
      last_up          <= 1'b0;
      have_direction   <= 1'b0;
      reversals        <= '0;
      run_length       <= '0;
      end_count        <= '0;
      fail_timer       <= '0;
      manual_active    <= 1'b0;
      coarse_code      <= '0;
      fine_code        <= '0;
      tdc_position     <= '0;
      coarse           <= '0;
      fine             <= '0;
      load_set         <= 1'b0;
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
      kept_valid       <= kept_valid_next;
      kept_coarse      <= kept_coarse_next;
      kept_fine        <= kept_fine_next;
      step             <= step_next;
      tracking         <= tracking_next;
      hold             <= hold_next;
      paced            <= paced_next;
      last_up          <= last_up_next;
      have_direction   <= have_direction_next;
      reversals        <= reversals_next;
      run_length       <= run_length_next;
      end_count        <= end_count_next;
      fail_timer       <= fail_timer_next;
      manual_active    <= manual_active_next;
      coarse_code      <= coarse_code_next;
      fine_code        <= fine_code_next;
      tdc_position     <= tdc_position_next;
      coarse           <= coarse_bus(coarse_code_next);
      fine             <= fine_bus(fine_code_next);
      load_set         <= load_set ^ load_next;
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
  // Code buses
  // -------------------------------------------------------------------------

  // coarse[j] = (c > j), so coarse[15] is always 0
  function automatic logic [15:0] coarse_bus(input logic [3:0] code);
    logic [15:0] bits;
    for (int i = 0; i < 16; i++) bits[i] = (i < int'(code));
    return bits;
  endfunction

  // fine[15] picks the pair, fine[14:0] is a thermometer of f mod 16
  function automatic logic [15:0] fine_bus(input logic [4:0] code);
    logic [15:0] bits;
    bits[15] = code[4];
    for (int i = 0; i < 15; i++) bits[i] = (i < int'(code[3:0]));
    return bits;
  endfunction

  // Load pulse
  // A code changed in several logic cycles in a row would keep a registered
  // load high, and the code latch arms only on a load seen low first. Each
  // request is therefore a pulse over the first half of its logic cycle: a
  // toggle set on the rising edge and followed on the falling edge, so the
  // XOR of the two never glitches.
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) load_clear <= 1'b0;
    else          load_clear <= load_set;

  assign load = load_set ^ load_clear;

endmodule
