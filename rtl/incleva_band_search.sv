// ==============================================================================
// incleva_band_search.sv  -  binary band search with nearer-band pick
// ==============================================================================

module incleva_band_search
  import incleva_pkg::*;
(
  input  logic                       clk_i,
  input  logic                       rst_ni,
  input  logic                       run_i,
  input  logic                       override_i,
  input  logic [3:0]                 override_band_i,
  input  logic                       meter_done_i,
  input  logic signed [CountWidth:0] meter_error_i,
  input  logic [CountWidth:0]        meter_magnitude_i,
  output logic                       meter_start_o,
  output logic [3:0]                 band_o,
  output logic                       done_o
);

  typedef enum logic [2:0] {
    SearchIdle,
    SearchSettle,
    SearchMeasure,
    SearchDone,
    SearchHold
  } search_state_e;

  search_state_e          state_q, state_d;
  logic [3:0]             band_q, band_d;
  logic [3:0]             result_q, result_d;
  logic [1:0]             bit_q, bit_d;
  logic                   fifth_q, fifth_d;
  logic [3:0]             fourth_band_q, fourth_band_d;
  logic [CountWidth:0]    fourth_distance_q, fourth_distance_d;
  logic [TimerWidth-1:0]  timer_q, timer_d;

  // ----------------------------------------------------------------------------
  // Comparison
  // ----------------------------------------------------------------------------

  logic                keep;
  logic [CountWidth:0] distance;
  logic [3:0]          kept;

  // a band whose count is at or below the target keeps its bit
  assign keep     = meter_error_i[CountWidth] || (meter_magnitude_i == '0);
  assign distance = meter_magnitude_i;
  assign kept     = keep ? band_q : result_q;

  // A band reaches about a fifth less below its park point than above it,
  // because its curve flattens towards the bottom of the window, so the
  // band above the target is kept only when it is under 3/4 of the other's
  // distance away.

  logic                  fourth_above;
  logic [CountWidth:0]   above_distance;
  logic [CountWidth:0]   below_distance;
  logic [CountWidth+2:0] above_weighted;
  logic [CountWidth+2:0] below_weighted;
  logic                  prefer_fourth;

  assign fourth_above   = (band_q < fourth_band_q);
  assign above_distance = fourth_above ? fourth_distance_q : distance;
  assign below_distance = fourth_above ? distance : fourth_distance_q;
  assign above_weighted = {above_distance, 2'b00};
  assign below_weighted = {1'b0, below_distance, 1'b0} + {2'b00, below_distance};
  assign prefer_fourth  = fourth_above ? (above_weighted < below_weighted)
                                       : (above_weighted >= below_weighted);

  // ----------------------------------------------------------------------------
  // Steps
  // ----------------------------------------------------------------------------

  always_comb begin
    state_d           = state_q;
    band_d            = band_q;
    result_d          = result_q;
    bit_d             = bit_q;
    fifth_d           = fifth_q;
    fourth_band_d     = fourth_band_q;
    fourth_distance_d = fourth_distance_q;
    timer_d           = timer_q;

    case (state_q)
      SearchIdle: begin
        if (run_i && override_i) begin
          band_d  = override_band_i;
          state_d = SearchDone;
        end else if (run_i) begin
          band_d   = 4'b1000;
          result_d = 4'b0000;
          bit_d    = 2'd3;
          fifth_d  = 1'b0;
          timer_d  = SettleCycles;
          state_d  = SearchSettle;
        end
      end

      SearchSettle: begin
        if (timer_q == '0) begin
          state_d = SearchMeasure;
        end else begin
          timer_d = timer_q - TimerWidth'(1);
        end
      end

      SearchMeasure: begin
        if (meter_done_i && fifth_q) begin
          band_d  = prefer_fourth ? fourth_band_q : band_q;
          state_d = SearchDone;
        end else if (meter_done_i && (bit_q != 2'd0)) begin
          result_d = kept;
          bit_d    = bit_q - 2'd1;
          band_d   = kept | (4'b0001 << (bit_q - 2'd1));
          timer_d  = SettleCycles;
          state_d  = SearchSettle;
        end else if (meter_done_i) begin
          // fourth step: count the neighbour across the target as well
          fourth_band_d     = band_q;
          fourth_distance_d = distance;
          if (keep && (band_q == 4'd15)) begin
            state_d = SearchDone;
          end else begin
            band_d  = keep ? band_q + 4'd1 : band_q - 4'd1;
            fifth_d = 1'b1;
            timer_d = SettleCycles;
            state_d = SearchSettle;
          end
        end
      end

      SearchDone: begin
        state_d = SearchHold;
      end

      SearchHold: ;

      default: state_d = SearchIdle;
    endcase

    if (!run_i) begin
      state_d = SearchIdle;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q           <= SearchIdle;
      band_q            <= 4'b1000;
      result_q          <= 4'b0000;
      bit_q             <= 2'd3;
      fifth_q           <= 1'b0;
      fourth_band_q     <= 4'b1000;
      fourth_distance_q <= '0;
      timer_q           <= '0;
    end else begin
      state_q           <= state_d;
      band_q            <= band_d;
      result_q          <= result_d;
      bit_q             <= bit_d;
      fifth_q           <= fifth_d;
      fourth_band_q     <= fourth_band_d;
      fourth_distance_q <= fourth_distance_d;
      timer_q           <= timer_d;
    end
  end

  assign band_o        = band_q;
  assign done_o        = run_i && (state_q == SearchDone);
  assign meter_start_o = run_i && (state_q == SearchSettle) && (timer_q == '0);

endmodule
