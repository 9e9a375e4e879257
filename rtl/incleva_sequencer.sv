// ==============================================================================
// incleva_sequencer.sv  -  training, lock, idle and wake sequence
// ==============================================================================

module incleva_sequencer
  import incleva_pkg::*;
(
  input  logic                       clk_i,
  input  logic                       rst_ni,
  input  logic                       enable_i,
  input  logic                       idle_i,
  input  logic                       half_i,
  input  logic                       restart_i,
  input  logic                       ref_lost_i,
  input  logic                       vlow_i,
  input  logic                       vhigh_i,
  output logic                       search_run_o,
  input  logic                       search_done_i,
  input  logic [3:0]                 search_band_i,
  output logic                       fll_run_o,
  output logic                       fll_single_o,
  output logic                       fll_nominal_o,
  input  logic                       fll_done_i,
  input  logic                       fll_timeout_i,
  input  logic                       fll_up_i,
  input  logic                       fll_dn_i,
  output logic                       lock_run_o,
  input  logic                       lock_pass_i,
  input  logic                       lock_fail_i,
  input  logic                       lock_outside_i,
  output logic                       meter_start_o,
  output logic                       meter_stop_o,
  input  logic                       meter_done_i,
  input  logic [CountWidth:0]        meter_magnitude_i,
  output logic [3:0]                 band_o,
  output logic                       half_o,
  output logic                       en_o,
  output logic                       cp_en_o,
  output logic                       sel_o,
  output logic                       fll_up_o,
  output logic                       fll_dn_o,
  output logic                       park_o,
  output logic                       lock_o,
  output logic                       cal_done_o,
  output logic                       no_band_o,
  output logic                       fll_timeout_o,
  output logic                       lost_lock_o,
  output logic                       cal_fail_o,
  output logic [23:0]                lock_time_o
);

  typedef enum logic [4:0] {
    SeqOff,
    SeqPowerUp,
    SeqSearch,
    SeqFll,
    SeqStep,
    SeqHandover,
    SeqLockCheck,
    SeqLocked,
    SeqStopped,
    SeqIdleEntry,
    SeqIdle,
    SeqRefreshSettle,
    SeqRefreshFll,
    SeqRefreshExit,
    SeqWakeSettle,
    SeqWakeCount,
    SeqWakePull
  } seq_state_e;

  seq_state_e            state_q, state_d;
  logic [TimerWidth-1:0] timer_q, timer_d;
  logic [1:0]            lock_fails_q, lock_fails_d;
  logic                  was_locked_q, was_locked_d;
  logic [15:0]           failed_q, failed_d;
  logic [15:0]           failed_high_q, failed_high_d;
  logic [15:0]           failed_low_q, failed_low_d;
  logic [1:0]            failures_q, failures_d;
  logic                  last_chance_q, last_chance_d;
  logic                  held_high_q, held_high_d;
  logic                  held_low_q, held_low_d;
  logic                  cal_done_q, cal_done_d;
  logic                  timing_q, timing_d;
  logic [23:0]           lock_time_q, lock_time_d;
  logic [TimerWidth-1:0] edge_count_q, edge_count_d;
  logic                  stepped_down_q, stepped_down_d;
  logic                  stepped_up_q, stepped_up_d;

  logic [3:0] band_q, band_d;
  logic       half_q, half_d;
  logic       en_q, en_d;
  logic       cp_en_q, cp_en_d;
  logic       sel_q, sel_d;
  logic       fll_up_q, fll_up_d;
  logic       fll_dn_q, fll_dn_d;
  logic       park_q, park_d;
  logic       lock_q, lock_d;

  logic wake_good;
  logic idle_allowed;
  logic outside;

  assign wake_good = (meter_magnitude_i <= (CountWidth + 1)'(WakeTolerance));
  assign outside   = vlow_i || vhigh_i;

  // ----------------------------------------------------------------------------
  // Neighbour band step
  // ----------------------------------------------------------------------------

  // Neighbouring bands overlap by more than a step over the window, so a
  // target beyond one end of this band's window lies inside the next band's.
  // The step is taken without waiting for the FLL's time-out, when a count
  // taken with vctrl held past an end still asks for a burst outwards or
  // finds the frequency already right. The lock budget has room for only one
  // more FLL. Steps after a search go one way only, to avoid trading between
  // two bands.

  logic edge_held;
  logic down_allowed;
  logic up_allowed;
  logic step_down;
  logic step_up;
  logic stepping;

  assign edge_held    = (edge_count_q == OutsideCycles);
  assign down_allowed = (band_q != 4'd0) && !stepped_up_q;
  assign up_allowed   = (band_q != 4'd15) && !stepped_down_q;

  always_comb begin
    step_down = 1'b0;
    step_up   = 1'b0;
    if (state_q == SeqFll) begin
      step_down = down_allowed && edge_held && vlow_i && ((fll_dn_i && !fll_dn_q) || fll_done_i);
      step_up   = up_allowed && edge_held && vhigh_i && ((fll_up_i && !fll_up_q) || fll_done_i);
    end else if (state_q == SeqLockCheck) begin
      step_down = down_allowed && lock_outside_i && vlow_i;
      step_up   = up_allowed && lock_outside_i && vhigh_i;
    end
  end

  assign stepping      = (state_d == SeqStep) && (state_q != SeqStep);
  // a burst lifts vctrl by its current through the filter resistor, so the
  // count of cycles at an end restarts on every pulse
  assign edge_count_d  = (!outside || fll_up_i || fll_dn_i) ? '0 :
                         edge_held ? edge_count_q : edge_count_q + TimerWidth'(1);

  always_comb begin
    case (state_q)
      SeqPowerUp, SeqSearch, SeqFll, SeqStep, SeqHandover, SeqLockCheck, SeqLocked,
      SeqWakeSettle, SeqWakeCount, SeqWakePull: idle_allowed = 1'b1;
      default:                                  idle_allowed = 1'b0;
    endcase
  end

  // ----------------------------------------------------------------------------
  // Failed bands since reset or lost lock
  // ----------------------------------------------------------------------------

  // A band fails when its FLL times out, when its lock check fails three
  // times, or when it is left by a neighbour step. The side is where vctrl
  // was held, judged only through the 64-cycle counts. A search that returns
  // a failed band runs the FLL on its neighbour on that side, once; with no
  // neighbour there, no band covers the target.

  logic [3:0] found;
  logic       found_failed;
  logic       found_high;
  logic       found_low;
  logic       no_band;
  logic       neighbour_up;
  logic       neighbour_down;
  logic       failing;
  logic       fail_high;
  logic       fail_low;
  logic       stop;
  logic       observing;
  logic       side_high;
  logic       side_low;

  assign found          = search_band_i;
  assign found_failed   = failed_q[found];
  assign found_high     = found_failed && failed_high_q[found];
  assign found_low      = found_failed && failed_low_q[found];
  assign no_band        = (found_high && (found == 4'd15)) || (found_low && (found == 4'd0));
  assign neighbour_up   = found_high && (found != 4'd15);
  assign neighbour_down = found_low && (found != 4'd0);
  assign stop           = last_chance_q || (failures_q == 2'(FllFailLimit - 1));
  assign observing      = (state_q == SeqFll && edge_held) || (state_q == SeqLockCheck && lock_outside_i);
  assign side_high      = held_high_q || (observing && vhigh_i);
  assign side_low       = held_low_q || (observing && vlow_i);

  // ----------------------------------------------------------------------------
  // Next state
  // ----------------------------------------------------------------------------

  always_comb begin
    state_d           = state_q;
    timer_d           = (timer_q == '0) ? timer_q : timer_q - TimerWidth'(1);
    lock_fails_d      = lock_fails_q;
    was_locked_d      = was_locked_q;
    failed_d          = failed_q;
    failed_high_d     = failed_high_q;
    failed_low_d      = failed_low_q;
    failures_d        = failures_q;
    last_chance_d     = last_chance_q;
    held_high_d       = held_high_q;
    held_low_d        = held_low_q;
    failing           = 1'b0;
    fail_high         = 1'b0;
    fail_low          = 1'b0;
    cal_done_d        = cal_done_q;
    stepped_down_d    = stepped_down_q;
    stepped_up_d      = stepped_up_q;
    no_band_o         = 1'b0;
    fll_timeout_o     = 1'b0;
    lost_lock_o       = 1'b0;
    cal_fail_o        = 1'b0;

    case (state_q)
      SeqOff: begin
        if (enable_i) begin
          state_d = SeqPowerUp;
        end
      end

      SeqPowerUp: begin
        if (timer_q == '0) begin
          state_d = SeqSearch;
        end
      end

      SeqSearch: begin
        if (search_done_i && no_band) begin
          no_band_o = 1'b1;
          state_d   = SeqStopped;
        end else if (search_done_i) begin
          last_chance_d = neighbour_up || neighbour_down;
          state_d       = SeqFll;
        end
      end

      SeqFll: begin
        if (step_down || step_up) begin
          failing   = 1'b1;
          fail_high = step_up;
          fail_low  = step_down;
          timer_d   = SettleCycles;
          state_d   = SeqStep;
        end else if (fll_done_i) begin
          cal_done_d = 1'b1;
          timer_d    = HandoverCycles;
          state_d    = SeqHandover;
        end else if (fll_timeout_i) begin
          fll_timeout_o = 1'b1;
          failing       = 1'b1;
          fail_high     = side_high && !side_low;
          fail_low      = side_low && !side_high;
          state_d       = SeqSearch;
        end
      end

      SeqStep: begin
        if (timer_q == '0) begin
          state_d = SeqFll;
        end
      end

      SeqHandover: begin
        if (timer_q == '0) begin
          state_d = SeqLockCheck;
        end
      end

      SeqLockCheck: begin
        if (lock_pass_i) begin
          lock_fails_d = '0;
          state_d      = SeqLocked;
        end else if (step_down || step_up) begin
          failing      = 1'b1;
          fail_high    = step_up;
          fail_low     = step_down;
          lock_fails_d = '0;
          timer_d      = SettleCycles;
          state_d      = SeqStep;
        end else if (lock_fail_i || lock_outside_i) begin
          // repeated failures are handled as an FLL time-out
          if (lock_fails_q == 2'(LockFailLimit - 1)) begin
            fll_timeout_o = 1'b1;
            failing       = 1'b1;
            fail_high     = side_high && !side_low;
            fail_low      = side_low && !side_high;
            lock_fails_d  = '0;
            state_d       = SeqSearch;
          end else begin
            lock_fails_d = lock_fails_q + 2'd1;
            state_d      = SeqFll;
          end
        end
      end

      SeqLocked: begin
        if (lock_fail_i || lock_outside_i) begin
          lost_lock_o = 1'b1;
          state_d     = SeqSearch;
        end
      end

      SeqStopped: ;

      SeqIdleEntry: begin
        if (timer_q == TimerWidth'(1)) begin
          timer_d = RefreshCycles;
          state_d = SeqIdle;
        end
      end

      // only a lane that was locked at idle entry is refreshed
      SeqIdle: begin
        if (!idle_i) begin
          timer_d = TailCycles;
          state_d = SeqWakeSettle;
        end else if (timer_q == '0 && was_locked_q) begin
          timer_d = TailCycles;
          state_d = SeqRefreshSettle;
        end
      end

      SeqRefreshSettle: begin
        if (!idle_i) begin
          state_d = SeqWakeSettle;
        end else if (timer_q == '0) begin
          state_d = SeqRefreshFll;
        end
      end

      SeqRefreshFll: begin
        // a wake request stops the correction at once, with the tails already on
        if (!idle_i) begin
          state_d = SeqWakeCount;
        end else if (fll_done_i || fll_timeout_i) begin
          timer_d = StepCycles;
          state_d = SeqRefreshExit;
        end
      end

      SeqRefreshExit: begin
        if (!idle_i) begin
          state_d = SeqWakeCount;
        end else if (timer_q == '0) begin
          timer_d = RefreshCycles;
          state_d = SeqIdle;
        end
      end

      // Only a lane that was locked at idle entry may skip the search and FLL.
      // Any other wake trains again, because its band may be half searched
      // and its lock check was never passed.
      SeqWakeSettle: begin
        if (timer_q == '0 && was_locked_q) begin
          state_d = SeqWakeCount;
        end else if (timer_q == '0) begin
          state_d = SeqSearch;
        end
      end

      SeqWakeCount: begin
        if (meter_done_i && wake_good) begin
          timer_d = PullInCycles;
          state_d = SeqWakePull;
        end else if (meter_done_i) begin
          state_d = SeqFll;
        end
      end

      SeqWakePull: begin
        if (timer_q == '0) begin
          state_d = SeqLocked;
        end
      end

      default: state_d = SeqOff;
    endcase

    // failed band and the stop after too many
    if (failing) begin
      failed_d[band_q]      = 1'b1;
      failed_high_d[band_q] = fail_high;
      failed_low_d[band_q]  = fail_low;
      failures_d            = failures_q + 2'd1;
      if (stop) begin
        cal_fail_o = 1'b1;
        state_d    = SeqStopped;
      end
    end

    // Every count since the reference stopped is wrong. A lock is checked
    // again, training starts again, and a refresh ends with the lane marked
    // unlocked so that its wake trains.
    if (ref_lost_i) begin
      case (state_q)
        SeqHandover, SeqLockCheck, SeqLocked, SeqWakePull: begin
          timer_d = HandoverCycles;
          state_d = SeqHandover;
        end
        SeqPowerUp, SeqSearch, SeqFll, SeqStep, SeqWakeSettle, SeqWakeCount: begin
          state_d = SeqPowerUp;
        end
        SeqRefreshSettle, SeqRefreshFll: begin
          timer_d = StepCycles;
          state_d = SeqRefreshExit;
        end
        default: ;
      endcase
    end

    if (idle_i && idle_allowed) begin
      timer_d = StepCycles + StepCycles;
      state_d = SeqIdleEntry;
    end

    if (restart_i) begin
      state_d = SeqPowerUp;
    end

    if (!enable_i) begin
      state_d = SeqOff;
    end

    // entry into power-up from any state
    if ((state_d == SeqPowerUp) && (state_q != SeqPowerUp || restart_i || ref_lost_i)) begin
      timer_d        = PowerUpCycles;
      lock_fails_d   = '0;
      stepped_down_d = 1'b0;
      stepped_up_d   = 1'b0;
    end

    // tallies of failure start again from reset, a lost lock or a lock
    if (state_d == SeqPowerUp || state_d == SeqOff || state_d == SeqLocked || lost_lock_o) begin
      failed_d      = '0;
      failed_high_d = '0;
      failed_low_d  = '0;
      failures_d    = '0;
      last_chance_d = 1'b0;
    end

    // the flag that lets a wake skip training
    case (state_d)
      SeqLocked: was_locked_d = 1'b1;
      SeqIdleEntry, SeqIdle, SeqRefreshSettle, SeqRefreshFll, SeqRefreshExit,
      SeqWakeSettle, SeqWakeCount, SeqWakePull: ;
      default: was_locked_d = 1'b0;
    endcase
    if (ref_lost_i) begin
      was_locked_d = 1'b0;
    end

    // side of the window where vctrl is held, for the current FLL or lock check
    if ((state_d == SeqFll && state_q != SeqFll) || (state_d == SeqLockCheck && state_q != SeqLockCheck)) begin
      held_high_d = 1'b0;
      held_low_d  = 1'b0;
    end else begin
      held_high_d = side_high;
      held_low_d  = side_low;
    end

    if ((state_d == SeqStep) && (state_q != SeqStep)) begin
      stepped_down_d = stepped_down_q || step_down;
      stepped_up_d   = stepped_up_q || step_up;
    end

    if ((state_d == SeqSearch) && (state_q != SeqSearch)) begin
      cal_done_d     = 1'b0;
      lock_fails_d   = '0;
      stepped_down_d = 1'b0;
      stepped_up_d   = 1'b0;
    end

    if (state_d == SeqOff) begin
      cal_done_d = 1'b0;
    end
  end

  // ----------------------------------------------------------------------------
  // Engines and the wake count
  // ----------------------------------------------------------------------------

  // a new band has its own gain, so the FLL starts again from the nominal one
  assign fll_nominal_o = search_run_o || (state_q == SeqStep);
  assign search_run_o  = (state_q == SeqSearch);
  assign fll_run_o     = (state_q == SeqFll) || (state_q == SeqRefreshFll);
  assign fll_single_o  = (state_q == SeqRefreshFll);
  assign lock_run_o    = (state_q == SeqLockCheck) || (state_q == SeqLocked);
  assign meter_start_o = (state_d == SeqWakeCount) && (state_q != SeqWakeCount);

  // a window left running by a step that has ended would post a stale error
  assign meter_stop_o  = !(search_run_o || fll_run_o || lock_run_o || (state_q == SeqWakeCount)) &&
                         !meter_start_o;

  // ----------------------------------------------------------------------------
  // Lock time
  // ----------------------------------------------------------------------------

  always_comb begin
    timing_d    = timing_q;
    lock_time_d = lock_time_q;

    if (timing_q && (lock_time_q != 24'hFFFFFF)) begin
      lock_time_d = lock_time_q + 24'd1;
    end

    if (((state_d == SeqPowerUp) && (state_q != SeqPowerUp || restart_i)) ||
        ((state_q == SeqLocked) && (state_d == SeqSearch || state_d == SeqHandover)) ||
        ((state_d == SeqWakeSettle) && (state_q != SeqWakeSettle)) ||
        ((state_d == SeqWakeCount) && (state_q == SeqRefreshFll || state_q == SeqRefreshExit))) begin
      timing_d    = 1'b1;
      lock_time_d = '0;
    end

    case (state_d)
      SeqOff, SeqLocked, SeqStopped, SeqIdleEntry, SeqIdle: timing_d = 1'b0;
      default: ;
    endcase
  end

  // ----------------------------------------------------------------------------
  // Analog controls, registered
  // ----------------------------------------------------------------------------

  always_comb begin
    en_d     = 1'b1;
    park_d   = 1'b0;
    sel_d    = 1'b0;
    cp_en_d  = 1'b0;
    band_d   = (state_q == SeqSearch) ? search_band_i : band_q;
    if (state_q == SeqSearch && search_done_i && neighbour_up) begin
      band_d = search_band_i + 4'd1;
    end else if (state_q == SeqSearch && search_done_i && neighbour_down) begin
      band_d = search_band_i - 4'd1;
    end else if (stepping && step_down) begin
      band_d = band_q - 4'd1;
    end else if (stepping && step_up) begin
      band_d = band_q + 4'd1;
    end
    lock_d   = (state_d == SeqLocked);
    fll_up_d = 1'b0;
    fll_dn_d = 1'b0;

    case (state_d)
      SeqOff: begin
        en_d   = 1'b0;
        park_d = 1'b1;
      end
      SeqPowerUp, SeqSearch, SeqStep, SeqStopped: begin
        park_d = 1'b1;
      end
      SeqFll, SeqRefreshFll: begin
        sel_d    = 1'b1;
        cp_en_d  = 1'b1;
        fll_up_d = fll_up_i;
        fll_dn_d = fll_dn_i;
      end
      SeqHandover, SeqLockCheck, SeqLocked, SeqWakePull: begin
        cp_en_d = 1'b1;
      end
      SeqIdleEntry: begin
        // lock falls first, the pump two cycles later, the tails last
        cp_en_d = cp_en_q && (timer_d > StepCycles);
      end
      SeqIdle: begin
        en_d = 1'b0;
      end
      default: ;
    endcase

    // half moves only while en is low and stays low
    half_d = (!en_q && !en_d) ? half_i : half_q;
  end

  // ----------------------------------------------------------------------------
  // Registers
  // ----------------------------------------------------------------------------

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q           <= SeqOff;
      timer_q           <= '0;
      lock_fails_q      <= '0;
      was_locked_q      <= 1'b0;
      failed_q          <= '0;
      failed_high_q     <= '0;
      failed_low_q      <= '0;
      failures_q        <= '0;
      last_chance_q     <= 1'b0;
      held_high_q       <= 1'b0;
      held_low_q        <= 1'b0;
      cal_done_q        <= 1'b0;
      timing_q          <= 1'b0;
      lock_time_q       <= '0;
      edge_count_q      <= '0;
      stepped_down_q    <= 1'b0;
      stepped_up_q      <= 1'b0;
      band_q            <= 4'b1000;
      half_q            <= 1'b0;
      en_q              <= 1'b0;
      cp_en_q           <= 1'b0;
      sel_q             <= 1'b0;
      fll_up_q          <= 1'b0;
      fll_dn_q          <= 1'b0;
      park_q            <= 1'b1;
      lock_q            <= 1'b0;
    end else begin
      state_q           <= state_d;
      timer_q           <= timer_d;
      lock_fails_q      <= lock_fails_d;
      was_locked_q      <= was_locked_d;
      failed_q          <= failed_d;
      failed_high_q     <= failed_high_d;
      failed_low_q      <= failed_low_d;
      failures_q        <= failures_d;
      last_chance_q     <= last_chance_d;
      held_high_q       <= held_high_d;
      held_low_q        <= held_low_d;
      cal_done_q        <= cal_done_d;
      timing_q          <= timing_d;
      lock_time_q       <= lock_time_d;
      edge_count_q      <= edge_count_d;
      stepped_down_q    <= stepped_down_d;
      stepped_up_q      <= stepped_up_d;
      band_q            <= band_d;
      half_q            <= half_d;
      en_q              <= en_d;
      cp_en_q           <= cp_en_d;
      sel_q             <= sel_d;
      fll_up_q          <= fll_up_d;
      fll_dn_q          <= fll_dn_d;
      park_q            <= park_d;
      lock_q            <= lock_d;
    end
  end

  assign band_o      = band_q;
  assign half_o      = half_q;
  assign en_o        = en_q;
  assign cp_en_o     = cp_en_q;
  assign sel_o       = sel_q;
  assign fll_up_o    = fll_up_q;
  assign fll_dn_o    = fll_dn_q;
  assign park_o      = park_q;
  assign lock_o      = lock_q;
  assign cal_done_o  = cal_done_q;
  assign lock_time_o = lock_time_q;

endmodule
