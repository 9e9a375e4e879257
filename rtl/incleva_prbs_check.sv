// ==============================================================================
// incleva_prbs_check.sv  -  self-synchronising PRBS7 and PRBS31 checker
// ==============================================================================

module incleva_prbs_check (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       enable_i,
  input  logic       long_i,
  input  logic [7:0] data_i,
  output logic       sync_o,
  output logic [3:0] errors_o
);

  // data_i[0] is the oldest bit, and history bit 0 the oldest of the last 31
  localparam logic [2:0] SyncBeats = 3'd7;
  localparam logic [3:0] LossBits  = 4'd4;

  logic [30:0] history_q;
  logic [30:0] local_q;
  logic        sync_q;
  logic        long_q;
  logic [2:0]  clean_q;

  // ----------------------------------------------------------------------------
  // Prediction of this beat
  // ----------------------------------------------------------------------------

  function automatic logic [38:0] extend(logic [30:0] seed, logic long);
    logic [38:0] bits;
    bits[30:0] = seed;
    for (int n = 31; n < 39; n++) begin
      bits[n] = long ? (bits[n-31] ^ bits[n-28]) : (bits[n-7] ^ bits[n-6]);
    end
    return bits;
  endfunction

  logic [38:0] predicted;
  logic [7:0]  mismatch_q;
  logic        zero_q;
  logic [3:0]  errors_q;
  logic [3:0]  count;

  assign predicted = extend(sync_q ? local_q : history_q, long_i);

  always_comb begin
    count = 4'd0;
    for (int i = 0; i < 8; i++) begin
      count = count + {3'd0, mismatch_q[i]};
    end
  end

  // ----------------------------------------------------------------------------
  // Sync
  // ----------------------------------------------------------------------------

  // Unlocked, each beat is predicted from the received bits. Eight clean beats
  // in a row switch to the local register, so a bit error counts once. The
  // mismatches are registered before they are counted, so the sync decision
  // lags the prediction by one beat.

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      history_q  <= 31'd0;
      local_q    <= 31'd0;
      mismatch_q <= 8'd0;
      zero_q     <= 1'b1;
      errors_q   <= 4'd0;
      sync_q     <= 1'b0;
      long_q     <= 1'b0;
      clean_q    <= 3'd0;
    end else begin
      history_q  <= {data_i, history_q[30:8]};
      local_q    <= predicted[38:8];
      mismatch_q <= predicted[38:31] ^ data_i;
      zero_q     <= long_i ? (history_q == 31'd0) : (history_q[30:24] == 7'd0);
      long_q     <= long_i;
      errors_q   <= sync_q ? count : 4'd0;
      if (!enable_i || (long_i != long_q)) begin
        sync_q  <= 1'b0;
        clean_q <= 3'd0;
      end else if (sync_q) begin
        if (count >= LossBits) begin
          sync_q  <= 1'b0;
          clean_q <= 3'd0;
        end
      end else if ((count != 4'd0) || zero_q) begin
        clean_q <= 3'd0;
      end else if (clean_q == SyncBeats) begin
        sync_q <= 1'b1;
      end else begin
        clean_q <= clean_q + 3'd1;
      end
    end
  end

  // the seed bits come back unchanged at the bottom of the prediction
  logic unused_predicted;
  assign unused_predicted = ^predicted[7:0];

  assign sync_o   = sync_q;
  assign errors_o = errors_q;

endmodule
