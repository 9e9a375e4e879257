// ==============================================================================
// incleva_fll.sv  -  charge-pump bursts to the target frequency
// ==============================================================================

module incleva_fll
  import incleva_pkg::*;
(
  input  logic                       clk_i,
  input  logic                       rst_ni,
  input  logic                       run_i,
  input  logic                       single_i,
  input  logic                       nominal_i,
  input  logic                       meter_done_i,
  input  logic signed [CountWidth:0] meter_error_i,
  input  logic [CountWidth:0]        meter_magnitude_i,
  output logic                       meter_start_o,
  output logic                       up_o,
  output logic                       dn_o,
  output logic                       done_o,
  output logic                       timeout_o
);

  typedef enum logic [3:0] {
    FllIdle,
    FllMeasureFirst,
    FllMeasureSecond,
    FllJudge,
    FllDelta,
    FllUpdate,
    FllDivide,
    FllClamp,
    FllMagnitude,
    FllMultiply,
    FllBurst,
    FllGap,
    FllDone,
    FllHold
  } fll_state_e;

  // errors are kept in counts of a 512-cycle window (0.098 % each), or of
  // the 1024-cycle window in a single correction
  localparam int unsigned ErrorWidth = 16;
  localparam int          DeltaMin   = 4;

  fll_state_e                   state_q, state_d;
  logic signed [CountWidth:0]   first_q, first_d;
  logic signed [ErrorWidth-1:0] current_q, current_d;
  logic signed [ErrorWidth-1:0] previous_q, previous_d;
  logic signed [ErrorWidth:0]   delta_q, delta_d;
  logic                         previous_valid_q, previous_valid_d;
  logic                         last_q, last_d;
  logic                         up_q, up_d;
  logic [BurstWidth-1:0]        burst_q, burst_d;
  logic [BurstWidth-1:0]        remaining_q, remaining_d;
  logic [GainWidth-1:0]         gain_q, gain_d;
  logic [TimerWidth-1:0]        timer_q, timer_d;
  logic [TimerWidth-1:0]        elapsed_q, elapsed_d;
  logic [11:0]                  numerator_q, numerator_d;
  logic [11:0]                  quotient_q, quotient_d;
  logic [7:0]                   remainder_q, remainder_d;
  logic [7:0]                   divisor_q, divisor_d;
  logic [3:0]                   steps_q, steps_d;
  logic [6:0]                   size_q, size_d;
  logic [15:0]                  addend_q, addend_d;
  logic [15:0]                  product_q, product_d;

  // ----------------------------------------------------------------------------
  // Window results
  // ----------------------------------------------------------------------------

  logic signed [ErrorWidth-1:0] single_error;
  logic signed [ErrorWidth-1:0] double_error;
  logic                         first_small;
  logic                         current_small;

  assign single_error  = single_i ? ErrorWidth'(meter_error_i) : ErrorWidth'(meter_error_i) <<< 1;
  assign double_error  = ErrorWidth'(first_q) + ErrorWidth'(meter_error_i);
  assign first_small   = (meter_magnitude_i <= (CountWidth + 1)'(1));
  assign current_small = (current_q <= ErrorWidth'(FllTolerance)) &&
                         (current_q >= -ErrorWidth'(FllTolerance));

  // ----------------------------------------------------------------------------
  // Secant gain from the previous burst
  // ----------------------------------------------------------------------------

  logic [GainWidth:0]   gain_double;
  logic [GainWidth-1:0] gain_half;
  logic [GainWidth:0]   gain_low;
  logic [GainWidth:0]   gain_high;
  logic                 secant;
  logic [7:0]           divisor;
  logic [8:0]           partial;
  logic                 fits;
  logic [GainWidth-1:0] gain_fit;
  logic [GainWidth-1:0] gain_up;
  logic [7:0]           remainder_next;
  logic [11:0]          quotient_next;

  assign gain_double = {gain_q, 1'b0};
  assign gain_half   = gain_q >> 1;
  assign gain_low    = (gain_half < GainMin) ? {1'b0, GainMin} : {1'b0, gain_half};
  assign gain_high   = (gain_double > {1'b0, GainMax}) ? {1'b0, GainMax} : gain_double;
  assign secant      = previous_valid_q && (delta_q >= $signed((ErrorWidth + 1)'(DeltaMin)));
  assign divisor     = (delta_q > $signed((ErrorWidth + 1)'(255))) ? 8'd255 : 8'(delta_q);
  assign partial     = {remainder_q, numerator_q[11]};
  assign fits        = (partial >= {1'b0, divisor_q});
  assign gain_up        = gain_high[GainWidth-1:0];
  assign remainder_next = fits ? 8'(partial - {1'b0, divisor_q}) : partial[7:0];
  assign quotient_next  = {quotient_q[10:0], fits};
  assign gain_fit    = (quotient_q < {2'b00, gain_low})  ? gain_low[GainWidth-1:0]  :
                       (quotient_q > {2'b00, gain_high}) ? gain_high[GainWidth-1:0] :
                                                           quotient_q[GainWidth-1:0];

  // ----------------------------------------------------------------------------
  // Burst length, pulses = |error| times gain, by shift and add
  // ----------------------------------------------------------------------------

  logic                  current_negative;
  logic [ErrorWidth-1:0] current_size;
  logic [BurstWidth-1:0] length;
  logic [6:0]            size_clipped;
  logic                  size_bit;

  assign current_negative = current_q[ErrorWidth-1];
  assign current_size     = current_negative ? $unsigned(-current_q) : $unsigned(current_q);
  assign size_clipped     = (current_size > 16'd127) ? 7'd127 : current_size[6:0];
  assign size_bit         = size_q[0];
  assign length           = single_i ? ((product_q[15:13] != 3'd0) ? 8'd255 :
                                        (product_q[12:5] == 8'd0)  ? 8'd1   : product_q[12:5])
                                     : ((product_q[15:12] != 4'd0) ? 8'd255 :
                                        (product_q[11:4] == 8'd0)  ? 8'd1   : product_q[11:4]);

  // ----------------------------------------------------------------------------
  // Outputs
  // ----------------------------------------------------------------------------

  // Outputs are decoded from registers and inputs alone, outside the step
  // logic, to avoid a zero-delay loop through the sequencer in event-driven
  // simulators.

  logic active;
  logic judging;

  // The time-out waits for a 512-cycle count whose first half already read
  // within one count, so it can come up to one 256-cycle window late. Cut,
  // that count threw away an FLL that had finished.
  assign active        = (state_q != FllIdle) && (state_q != FllHold) && (state_q != FllDone);
  assign judging       = (state_q == FllMeasureSecond) || (state_q == FllJudge);
  assign timeout_o     = run_i && active && !judging && (elapsed_q >= FllTimeout - TimerWidth'(1));
  assign done_o        = run_i && (state_q == FllDone);
  assign up_o          = (state_q == FllBurst) && up_q;
  assign dn_o          = (state_q == FllBurst) && !up_q;
  assign meter_start_o = run_i && !timeout_o &&
                         ((state_q == FllIdle) || ((state_q == FllGap) && (timer_q == '0) && !last_q));

  // ----------------------------------------------------------------------------
  // Steps
  // ----------------------------------------------------------------------------

  always_comb begin
    state_d          = state_q;
    first_d          = first_q;
    current_d        = current_q;
    previous_d       = previous_q;
    delta_d          = delta_q;
    previous_valid_d = previous_valid_q;
    last_d           = last_q;
    up_d             = up_q;
    burst_d          = burst_q;
    remaining_d      = remaining_q;
    gain_d           = gain_q;
    timer_d          = timer_q;
    elapsed_d        = elapsed_q;
    numerator_d      = numerator_q;
    quotient_d       = quotient_q;
    remainder_d      = remainder_q;
    divisor_d        = divisor_q;
    steps_d          = steps_q;
    size_d           = size_q;
    addend_d         = addend_q;
    product_d        = product_q;

    if (active) begin
      elapsed_d = elapsed_q + TimerWidth'(1);
    end

    case (state_q)
      FllIdle: begin
        if (run_i) begin
          elapsed_d        = '0;
          previous_valid_d = 1'b0;
          last_d           = 1'b0;
          state_d          = FllMeasureFirst;
        end
      end

      // a small first count waits for the next window, which the meter has
      // already begun, and the two make one 512-cycle count
      FllMeasureFirst: begin
        if (meter_done_i) begin
          current_d = single_error;
          if (single_i) begin
            last_d = 1'b1;
            if (meter_magnitude_i == '0) begin
              state_d = FllDone;
            end else begin
              state_d = FllMagnitude;
            end
          end else if (first_small) begin
            first_d = meter_error_i;
            state_d = FllMeasureSecond;
          end else begin
            state_d = FllDelta;
          end
        end
      end

      FllMeasureSecond: begin
        if (meter_done_i) begin
          current_d = double_error;
          state_d   = FllJudge;
        end
      end

      FllJudge: begin
        if (current_small) begin
          state_d = FllDone;
        end else begin
          state_d = FllDelta;
        end
      end

      FllDelta: begin
        delta_d = up_q ? (ErrorWidth + 1)'(current_q) - (ErrorWidth + 1)'(previous_q)
                       : (ErrorWidth + 1)'(previous_q) - (ErrorWidth + 1)'(current_q);
        state_d = FllUpdate;
      end

      FllUpdate: begin
        if (secant) begin
          numerator_d = {burst_q, 4'b0000};
          divisor_d   = divisor;
          remainder_d = '0;
          quotient_d  = '0;
          steps_d     = 4'd12;
          state_d     = FllDivide;
        end else begin
          // A burst that should have moved the count by 8 or more and did
          // not means the gain is far lower than the estimate. A smaller
          // burst is not judged, because two 256-cycle readings can each be
          // a count off and hide a change of up to four.
          if (previous_valid_q && ({1'b0, burst_q, 1'b0} >= {1'b0, gain_q})) begin
            gain_d = gain_up;
          end
          state_d = FllMagnitude;
        end
      end

      FllDivide: begin
        numerator_d = numerator_q << 1;
        remainder_d = remainder_next;
        quotient_d  = quotient_next;
        steps_d     = steps_q - 4'd1;
        if (steps_q == 4'd1) begin
          state_d = FllClamp;
        end
      end

      FllClamp: begin
        gain_d  = gain_fit;
        state_d = FllMagnitude;
      end

      // The product starts at half a pulse so that its top bits are the
      // rounded length. A refresh counts 1024 cycles, whose counts are half
      // those of the gain, so its length sits one bit higher.
      FllMagnitude: begin
        size_d    = size_clipped;
        addend_d  = {7'd0, gain_q};
        product_d = single_i ? 16'd16 : 16'd8;
        steps_d   = 4'd7;
        state_d   = FllMultiply;
      end

      FllMultiply: begin
        if (size_bit) begin
          product_d = product_q + addend_q;
        end
        size_d   = size_q >> 1;
        addend_d = addend_q << 1;
        steps_d  = steps_q - 4'd1;
        if (steps_q == 4'd0) begin
          up_d             = current_negative;
          previous_d       = current_q;
          previous_valid_d = 1'b1;
          burst_d          = length;
          remaining_d      = length;
          product_d        = product_q;
          state_d          = FllBurst;
        end
      end

      FllBurst: begin
        remaining_d = remaining_q - BurstWidth'(1);
        if (remaining_q == BurstWidth'(1)) begin
          timer_d = GapCycles;
          state_d = FllGap;
        end
      end

      FllGap: begin
        if (timer_q == '0) begin
          if (last_q) begin
            state_d = FllDone;
          end else begin
            state_d = FllMeasureFirst;
          end
        end else begin
          timer_d = timer_q - TimerWidth'(1);
        end
      end

      FllDone: begin
        state_d = FllHold;
      end

      FllHold: ;

      default: state_d = FllIdle;
    endcase

    if (timeout_o) begin
      state_d = FllHold;
    end

    if (nominal_i) begin
      gain_d = GainNominal;
    end

    if (!run_i) begin
      state_d = FllIdle;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q          <= FllIdle;
      first_q          <= '0;
      current_q        <= '0;
      previous_q       <= '0;
      delta_q          <= '0;
      previous_valid_q <= 1'b0;
      last_q           <= 1'b0;
      up_q             <= 1'b0;
      burst_q          <= '0;
      remaining_q      <= '0;
      gain_q           <= GainNominal;
      timer_q          <= '0;
      elapsed_q        <= '0;
      numerator_q      <= '0;
      quotient_q       <= '0;
      remainder_q      <= '0;
      divisor_q        <= '0;
      steps_q          <= '0;
      size_q           <= '0;
      addend_q         <= '0;
      product_q        <= '0;
    end else begin
      state_q          <= state_d;
      first_q          <= first_d;
      current_q        <= current_d;
      previous_q       <= previous_d;
      delta_q          <= delta_d;
      previous_valid_q <= previous_valid_d;
      last_q           <= last_d;
      up_q             <= up_d;
      burst_q          <= burst_d;
      remaining_q      <= remaining_d;
      gain_q           <= gain_d;
      timer_q          <= timer_d;
      elapsed_q        <= elapsed_d;
      numerator_q      <= numerator_d;
      quotient_q       <= quotient_d;
      remainder_q      <= remainder_d;
      divisor_q        <= divisor_d;
      steps_q          <= steps_d;
      size_q           <= size_d;
      addend_q         <= addend_d;
      product_q        <= product_d;
    end
  end

endmodule
