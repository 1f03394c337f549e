`timescale 1ns / 1ps

module search_reset;

  localparam int TRIALS = 64;
  localparam int EDGES_AFTER_RESET = 3;

  logic       clk;
  logic       rst_n;
  logic       ready;
  logic       early;
  logic [3:0] code;
  logic [2:0] sel;
  logic       block;

  search dut (.clk, .rst_n, .ready, .early, .code, .sel, .block);

  int seed = 20261;
  int samples = 0;
  int unknown_outputs = 0;

  function automatic logic level();
    return 1'($random(seed));
  endfunction

  task automatic sample(input int trial, input string moment);
    samples++;
    if ($isunknown(code)) begin
      unknown_outputs++;
      $display("trial %0d, %s: code %b", trial, moment, code);
    end
    if ($isunknown(sel)) begin
      unknown_outputs++;
      $display("trial %0d, %s: sel %b", trial, moment, sel);
    end
    if ($isunknown(block)) begin
      unknown_outputs++;
      $display("trial %0d, %s: block %b", trial, moment, block);
    end
  endtask

  initial begin
    for (int trial = 0; trial < TRIALS; trial++) begin
      // inputs unknown, as at power-up
      clk = 1'bx;
      rst_n = 1'bx;
      ready = 1'bx;
      early = 1'bx;
      #10;

      // reset with the other inputs unknown in even trials and at random levels in odd ones
      rst_n = 1'b0;
      if (trial % 2 == 1) begin
        clk = level();
        ready = level();
        early = level();
      end
      #10 sample(trial, "reset applied");

      // clock edges while reset is held
      repeat (2) begin
        clk = 1'b0;
        #10 clk = 1'b1;
        #10 sample(trial, "clock edge in reset");
      end

      // release, then the first edges before ready is synchronised
      clk = 1'b0;
      ready = level();
      early = level();
      #10 rst_n = 1'b1;
      #10 sample(trial, "reset released");
      for (int edge_index = 0; edge_index < EDGES_AFTER_RESET; edge_index++) begin
        ready = level();
        early = level();
        #10 clk = 1'b1;
        #10 sample(trial, $sformatf("clock edge %0d after reset", edge_index + 1));
        clk = 1'b0;
        #10;
      end
    end

    if (samples != TRIALS * (4 + EDGES_AFTER_RESET))
      $fatal(1, "%0d samples taken, %0d expected", samples, TRIALS * (4 + EDGES_AFTER_RESET));
    $display("samples taken %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
