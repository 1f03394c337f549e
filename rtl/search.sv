module search #(
  parameter int unsigned BLOCKED_CYCLES = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       ready,
  input  logic       early,
  output logic [3:0] code,
  output logic [2:0] sel,
  output logic       block
);

  localparam logic [3:0] MID_CODE = 4'd8;

  logic       ready_sync;
  logic [1:0] blocked_count;

  // ready comes from the bias, asynchronous to clk
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) ready_sync <= 1'b0;
    else        ready_sync <= ready;
  end

  // saturating search with the low-input guard
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code          <= MID_CODE;
      block         <= 1'b0;
      blocked_count <= '0;
    end else if (!ready_sync) begin
      code          <= MID_CODE;
      block         <= 1'b0;
      blocked_count <= '0;
    end else if (block) begin
      // no sample is taken while blocked, so the stale bit is ignored;
      // after BLOCKED_CYCLES one trial cycle at code 0 takes a fresh sample
      if (blocked_count == 2'(BLOCKED_CYCLES - 1)) begin
        block         <= 1'b0;
        blocked_count <= '0;
      end else begin
        blocked_count <= blocked_count + 2'd1;
      end
    end else if (early) begin
      if (code != 4'd15) code <= code + 4'd1;
    end else if (code != 4'd0) begin
      code <= code - 4'd1;
    end else begin
      block <= 1'b1;
    end
  end

  // dead-time tap for each one-shot code
  // taps 0 to 7 delay the trigger by 2.0, 3.0, 3.5, 4.0, 4.5, 5.0, 8.0 and 16 ns;
  // the pmos gate then falls 1.6 ns later and sw needs 2.6 ns plus 28.5 pC over
  // the peak current to reach storage, so each entry is the shortest tap that is
  // not early. codes 1 to 4 have no tap within 1 ns late and take the one up to
  // 0.55 ns early, because the next tap is 2.4 ns late.
  always_comb begin
    unique case (code)
      4'd0:                         sel = 3'd7;
      4'd1:                         sel = 3'd6;
      4'd2, 4'd3, 4'd4, 4'd5,
      4'd6, 4'd7:                   sel = 3'd5;
      4'd8, 4'd9, 4'd10, 4'd11:     sel = 3'd4;
      4'd12, 4'd13, 4'd14:          sel = 3'd3;
      default:                      sel = 3'd1;
    endcase
  end

endmodule
