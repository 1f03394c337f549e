`timescale 1ns / 1ps

module search_bench;

  localparam real PERIOD_NS = 200_000.0;
  localparam real EVENT_NS = 50_000.0;
  localparam real SAMPLE_NS = 1_000.0;
  localparam int MAX_CYCLES = 1024;
  localparam int SETTLE_LIMIT = 24;
  localparam int BAND_WINDOW = 8;
  localparam int BLOCKED_CYCLES = 4;
  localparam int WAIT_LIMIT = 40;

  localparam real MATCHED_MV = 60.0;
  localparam real LOW_MV = 10.0;
  // the typical one-shot table ends at about 950 ns, which at 120 mV is long enough
  // for the current to reverse, so the search dithers on 14 and 15 there
  localparam real HIGH_MV = 160.0;

  // checks
  localparam int DECODER = 0;
  localparam int EDGE_ONLY = 1;
  localparam int REFERENCE = 2;
  localparam int SINGLE_STEP = 3;
  localparam int WALK = 4;
  localparam int SETTLE = 5;
  localparam int READY_HOLD = 6;
  localparam int READY_RESUME = 7;
  localparam int SATURATE_LOW = 8;
  localparam int GUARD_BLOCK = 9;
  localparam int GUARD_COUNT = 10;
  localparam int GUARD_TRIAL = 11;
  localparam int RECOVERY = 12;
  localparam int SATURATE_HIGH = 13;
  localparam int RESET_ASYNC = 14;
  localparam int RESET_RESUME = 15;
  localparam int CHECKS = 16;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       ready = 1'b1;
  logic       early;
  logic       cycle_done;
  logic       block;
  logic [3:0] code;
  logic [2:0] sel;
  real        open_voltage;

  search dut (.clk, .rst_n, .ready, .early, .code, .sel, .block);
  boost_cycle stage (.clk, .ready, .code, .sel, .block, .open_voltage, .early, .cycle_done);

  // per-edge record
  int  codes [MAX_CYCLES];
  bit  blocked [MAX_CYCLES];
  bit  bits [MAX_CYCLES];
  bit  readies [MAX_CYCLES];
  bit  reset_before [MAX_CYCLES];
  bit  pulsed [MAX_CYCLES];
  real input_voltage [MAX_CYCLES];
  bit  held [MAX_CYCLES];
  int  edges = 0;
  real last_edge_time = -1.0;

  // ready and reset events, as edge indices
  int ready_fall [4];
  int ready_rise [4];
  int ready_events = 0;
  int reset_release [4];
  int reset_events = 0;

  // phase bounds
  int walk_first, walk_last;
  int resume_first, resume_last;
  int low_first, low_last;
  int recovery_first, recovery_last;
  int high_first, high_last;
  int tail_first;

  string check_names [CHECKS];
  int    cases [CHECKS];
  int    violations [CHECKS];
  string first_violation [CHECKS];

  function automatic logic [2:0] decoded(input logic [3:0] value);
    case (value)
      4'd0:                                      return 3'd7;
      4'd1:                                      return 3'd6;
      4'd2, 4'd3, 4'd4, 4'd5, 4'd6, 4'd7:        return 3'd5;
      4'd8, 4'd9, 4'd10, 4'd11:                  return 3'd4;
      4'd12, 4'd13, 4'd14:                       return 3'd3;
      4'd15:                                     return 3'd1;
      default:                                   return 3'bxxx;
    endcase
  endfunction

  function automatic void check(input int id, input bit condition, input string detail);
    cases[id]++;
    if (!condition) begin
      if (violations[id] == 0) first_violation[id] = detail;
      violations[id]++;
    end
  endfunction

  // clock, first rising edge 100 us after reset
  initial forever begin
    #(PERIOD_NS / 2) clk = 1'b1;
    #(PERIOD_NS / 2) clk = 1'b0;
  end

  // early is sampled at the edge itself, because the stage moves it only tau_n later
  always @(posedge clk) begin
    if (edges >= MAX_CYCLES) $fatal(1, "more than %0d cycles", MAX_CYCLES);
    last_edge_time = $realtime;
    bits[edges] = early;
    readies[edges] = ready;
    #(SAMPLE_NS);
    codes[edges] = code;
    blocked[edges] = block;
    edges++;
  end

  always @(posedge cycle_done) begin
    pulsed[edges - 1] = stage.pmos_time > 0;
    input_voltage[edges - 1] = stage.mean_input_voltage;
  end

  // decoder and edge monitors
  always @(code or sel) begin
    #1;
    check(DECODER, sel === decoded(code),
          $sformatf("sel %0d for code %0d at %.3f us", sel, code, $realtime / 1e3));
  end

  always @(code or block) begin
    check(EDGE_ONLY, $realtime == last_edge_time || rst_n === 1'b0,
          $sformatf("code %0d block %0d changed at %.3f us, off the clock edge with rst_n high",
                    code, block, $realtime / 1e3));
  end

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #(EVENT_NS);
  endtask

  task automatic await_block_rise(output bit found);
    int waited;
    found = 1'b0;
    waited = 0;
    while (!found && waited < WAIT_LIMIT) begin
      cycles(1);
      waited++;
      found = edges >= 2 && blocked[edges - 1] && !blocked[edges - 2];
    end
  endtask

  task automatic ready_pulse(input int low_cycles);
    ready = 1'b0;
    ready_fall[ready_events] = edges;
    cycles(low_cycles);
    ready = 1'b1;
    ready_rise[ready_events] = edges;
    ready_events++;
  endtask

  // reset between clock edges, checked before any edge can follow
  task automatic reset_pulse();
    logic [3:0] code_before;
    logic       block_before;
    real        fall_time;
    code_before = code;
    block_before = block;
    fall_time = $realtime;
    rst_n = 1'b0;
    #1;
    check(RESET_ASYNC, code_before != 4'd8 || block_before,
          $sformatf("reset at %.3f us found code 8 and block low already", fall_time / 1e3));
    check(RESET_ASYNC, code === 4'd8 && block === 1'b0 && sel === 3'd4 && last_edge_time < fall_time,
          $sformatf("1 ns after rst_n fell at %.3f us: code %0d block %0d sel %0d",
                    fall_time / 1e3, code, block, sel));
    #1999;
    check(RESET_ASYNC, code === 4'd8 && block === 1'b0 && last_edge_time < fall_time,
          $sformatf("2 us after rst_n fell at %.3f us: code %0d block %0d", fall_time / 1e3, code, block));
    rst_n = 1'b1;
    reset_before[edges] = 1'b1;
    reset_release[reset_events] = edges;
    reset_events++;
  endtask

  function automatic int band_low(input int last);
    int low;
    low = 15;
    for (int n = last - BAND_WINDOW + 1; n <= last; n++)
      if (codes[n] < low) low = codes[n];
    return low;
  endfunction

  function automatic int band_high(input int last);
    int high;
    high = 0;
    for (int n = last - BAND_WINDOW + 1; n <= last; n++)
      if (codes[n] > high) high = codes[n];
    return high;
  endfunction

  function automatic int first_settled(input int first, input int last, input int low, input int high);
    int settled;
    settled = last;
    for (int n = last; n >= first; n--) begin
      if (codes[n] < low || codes[n] > high) break;
      settled = n;
    end
    return settled;
  endfunction

  function automatic string history(input int first, input int last);
    string text;
    text = "";
    for (int n = first; n <= last; n++) text = {text, $sformatf(" %0d", codes[n])};
    return text;
  endfunction

  // reference model of the search, stepped on the record
  function automatic void reference_model();
    int  model_code, model_count;
    bit  model_block, model_sync, sync_before;
    model_code = 8;
    model_block = 1'b0;
    model_count = 0;
    model_sync = 1'b0;
    for (int n = 0; n < edges; n++) begin
      if (reset_before[n]) begin
        model_code = 8;
        model_block = 1'b0;
        model_count = 0;
        model_sync = 1'b0;
      end
      sync_before = model_sync;
      model_sync = readies[n];
      held[n] = !sync_before;
      if (!sync_before) begin
        model_code = 8;
        model_block = 1'b0;
        model_count = 0;
      end else if (model_block) begin
        if (model_count == BLOCKED_CYCLES - 1) begin
          model_block = 1'b0;
          model_count = 0;
        end else begin
          model_count++;
        end
      end else if (bits[n]) begin
        if (model_code != 15) model_code++;
      end else if (model_code != 0) begin
        model_code--;
      end else begin
        model_block = 1'b1;
      end
      check(REFERENCE, codes[n] == model_code && blocked[n] == model_block,
            $sformatf("cycle %0d: code %0d block %0d, reference code %0d block %0d",
                      n, codes[n], blocked[n], model_code, model_block));
      if (codes[n] != model_code || blocked[n] != model_block) begin
        model_code = codes[n];
        model_block = blocked[n];
      end
    end
  endfunction

  function automatic void step_checks();
    int step;
    for (int n = 1; n < edges; n++) begin
      if (reset_before[n] || held[n]) continue;
      step = codes[n] - codes[n - 1];
      check(SINGLE_STEP, step >= -1 && step <= 1,
            $sformatf("cycle %0d: code %0d to %0d", n, codes[n - 1], codes[n]));
    end
  endfunction

  // band from code 8, and the walk into it where the input held still
  function automatic void settle_checks(input int id_walk, input int first, input int last, input string label);
    int low, high, settled, direction, n;
    low = band_low(last);
    high = band_high(last);
    check(SETTLE, high - low <= 1 && !blocked[last],
          $sformatf("%s: codes %0d to %0d over the last %0d cycles:%s",
                    label, low, high, BAND_WINDOW, history(first, last)));
    settled = first_settled(first, last, low, high);
    check(SETTLE, settled - first <= SETTLE_LIMIT,
          $sformatf("%s: settled %0d cycles after code 8:%s", label, settled - first, history(first, last)));
    $display("%s: codes%s, settled after %0d cycles on codes %0d to %0d",
             label, history(first, last), settled - first, low, high);
    if (id_walk < 0) return;

    check(id_walk, codes[first] == 8,
          $sformatf("%s: first cycle on code %0d", label, codes[first]));
    direction = codes[first + 1] - codes[first];
    check(id_walk, direction == 1 || direction == -1,
          $sformatf("%s: first step from %0d to %0d", label, codes[first], codes[first + 1]));
    n = first + 1;
    while (n < last && (codes[n] < low || codes[n] > high) && codes[n + 1] - codes[n] == direction) n++;
    check(id_walk, codes[n] >= low - 1 && codes[n] <= high + 1,
          $sformatf("%s: walk stopped on code %0d, band %0d to %0d:%s",
                    label, codes[n], low, high, history(first, last)));
  endfunction

  function automatic void ready_checks();
    int fall, rise;
    for (int event_index = 0; event_index < ready_events; event_index++) begin
      fall = ready_fall[event_index];
      rise = ready_rise[event_index];
      for (int n = fall + 1; n <= rise; n++)
        check(READY_HOLD, codes[n] == 8 && !blocked[n],
              $sformatf("ready low from cycle %0d to %0d: code %0d block %0d at cycle %0d",
                        fall, rise, codes[n], blocked[n], n));
      check(READY_RESUME, codes[rise + 1] == 7 || codes[rise + 1] == 9,
            $sformatf("ready back before cycle %0d: code %0d one cycle later", rise, codes[rise + 1]));
    end
  endfunction

  function automatic void reset_checks();
    int release_edge;
    for (int event_index = 0; event_index < reset_events; event_index++) begin
      release_edge = reset_release[event_index];
      check(RESET_RESUME, codes[release_edge] == 8 && !blocked[release_edge]
                          && (codes[release_edge + 1] == 7 || codes[release_edge + 1] == 9),
            $sformatf("reset released before cycle %0d: codes %0d then %0d",
                      release_edge, codes[release_edge], codes[release_edge + 1]));
    end
  endfunction

  function automatic bit interrupted(input int first, input int last);
    for (int n = first; n <= last && n < edges; n++)
      if (reset_before[n] || held[n]) return 1'b1;
    return 1'b0;
  endfunction

  // low-input guard pattern
  function automatic void guard_checks();
    int last, length, trials;
    trials = 0;
    for (int n = 1; n < edges; n++) begin
      if (blocked[n])
        check(GUARD_BLOCK, codes[n] == 0, $sformatf("cycle %0d: block high at code %0d", n, codes[n]));
      if (reset_before[n] || held[n]) continue;
      if (codes[n - 1] == 0 && !blocked[n - 1] && !bits[n]) begin
        check(GUARD_BLOCK, blocked[n] && codes[n] == 0,
              $sformatf("cycle %0d: late at code 0, then code %0d block %0d", n, codes[n], blocked[n]));
        check(SATURATE_LOW, codes[n] == 0,
              $sformatf("cycle %0d: late at code 0, then code %0d", n, codes[n]));
      end
    end

    for (int n = 1; n < edges; n++) begin
      if (!blocked[n] || blocked[n - 1]) continue;
      last = n;
      while (last + 1 < edges && blocked[last + 1]) last++;
      length = last - n + 1;
      if (length > BLOCKED_CYCLES || (!interrupted(n + 1, last + 1) && last + 1 < edges))
        check(GUARD_COUNT, length == BLOCKED_CYCLES,
              $sformatf("block high for %0d cycles from cycle %0d", length, n));
      if (length == BLOCKED_CYCLES && last + 1 < edges && !interrupted(n + 1, last + 1)) begin
        trials++;
        check(GUARD_TRIAL, codes[last + 1] == 0 && !blocked[last + 1] && pulsed[last + 1],
              $sformatf("cycle %0d after %0d blocked: code %0d block %0d pmos pulse %0d",
                        last + 1, length, codes[last + 1], blocked[last + 1], pulsed[last + 1]));
      end
    end
    check(GUARD_TRIAL, trials >= 3, $sformatf("%0d trial cycles after a full block, 3 or more expected", trials));
  endfunction

  function automatic void saturation_checks();
    int at_top;
    at_top = 0;
    for (int n = high_first + 1; n <= high_last; n++) begin
      if (codes[n - 1] == 15 && bits[n]) begin
        at_top++;
        check(SATURATE_HIGH, codes[n] == 15,
              $sformatf("cycle %0d: early at code 15, then code %0d", n, codes[n]));
      end
    end
    check(SATURATE_HIGH, at_top >= BAND_WINDOW,
          $sformatf("%0d cycles early at code 15 at %.0f mV:%s", at_top, HIGH_MV, history(high_first, high_last)));
    $display("high input: codes%s", history(high_first, high_last));
    $display("reset at code 15: codes%s", history(tail_first, edges - 1));
  endfunction

  function automatic void recovery_checks();
    int low, high, left;
    low = band_low(recovery_last);
    high = band_high(recovery_last);
    left = recovery_first;
    while (left < recovery_last && (codes[left] == 0 || blocked[left])) left++;
    check(RECOVERY, codes[recovery_first] == 0 && left < recovery_last,
          $sformatf("input back to %.0f mV: codes%s", MATCHED_MV, history(recovery_first, recovery_last)));
    check(RECOVERY, low > 0 && high - low <= 1 && !blocked[recovery_last],
          $sformatf("input back to %.0f mV: codes %0d to %0d over the last %0d cycles",
                    MATCHED_MV, low, high, BAND_WINDOW));
    $display("recovery: codes%s, code 0 left after %0d cycles, codes %0d to %0d at the end",
             history(recovery_first, recovery_last), left - recovery_first, low, high);
  endfunction

  function automatic void guard_trace();
    string text;
    text = "";
    for (int n = low_first; n <= low_last; n++) begin
      if (blocked[n]) text = {text, " b"};
      else text = {text, $sformatf(" %0d", codes[n])};
    end
    $display("low input: codes%s", text);
  endfunction

  initial begin
    string parameter_file;
    bit    found;
    int    failures;

    check_names[DECODER] = "decoder";
    check_names[EDGE_ONLY] = "edge_only";
    check_names[REFERENCE] = "reference";
    check_names[SINGLE_STEP] = "single_step";
    check_names[WALK] = "walk";
    check_names[SETTLE] = "settle";
    check_names[READY_HOLD] = "ready_hold";
    check_names[READY_RESUME] = "ready_resume";
    check_names[SATURATE_LOW] = "saturate_low";
    check_names[GUARD_BLOCK] = "guard_block";
    check_names[GUARD_COUNT] = "guard_count";
    check_names[GUARD_TRIAL] = "guard_trial";
    check_names[RECOVERY] = "recovery";
    check_names[SATURATE_HIGH] = "saturate_high";
    check_names[RESET_ASYNC] = "reset_async";
    check_names[RESET_RESUME] = "reset_resume";
    for (int id = 0; id < CHECKS; id++) begin
      cases[id] = 0;
      violations[id] = 0;
    end
    reset_before[0] = 1'b1;
    rst_n = 1'b0;

    // matched source with the input capacitor at 60 mV
    open_voltage = 2 * MATCHED_MV * 1e-3;
    stage.input_voltage = MATCHED_MV * 1e-3;
    #1000 rst_n = 1'b1;

    // walk from code 8 and settle
    walk_first = 0;
    cycles(32);
    walk_last = edges - 1;

    // ready low at the settled point, then settling again from 8
    ready_pulse(6);
    resume_first = edges;
    cycles(32);
    resume_last = edges - 1;

    // low input, code 0 and the guard
    open_voltage = 2 * LOW_MV * 1e-3;
    low_first = edges;
    cycles(72);

    // ready low and a reset, each while block is high
    await_block_rise(found);
    if (!found) $display("block did not rise within %0d cycles before the ready pulse", WAIT_LIMIT);
    ready_pulse(3);
    cycles(20);
    await_block_rise(found);
    if (!found) $display("block did not rise within %0d cycles before the reset pulse", WAIT_LIMIT);
    reset_pulse();
    cycles(24);
    low_last = edges - 1;

    // input back to the matched point
    open_voltage = 2 * MATCHED_MV * 1e-3;
    recovery_first = edges;
    cycles(64);
    recovery_last = edges - 1;

    // high input, code 15 and a reset there
    open_voltage = 2 * HIGH_MV * 1e-3;
    high_first = edges;
    cycles(48);
    high_last = edges - 1;
    reset_pulse();
    tail_first = edges;
    cycles(16);

    reference_model();
    step_checks();
    settle_checks(WALK, walk_first, walk_last, "from reset");
    settle_checks(-1, resume_first, resume_last, "after ready");
    ready_checks();
    reset_checks();
    guard_checks();
    guard_trace();
    recovery_checks();
    saturation_checks();

    failures = 0;
    for (int id = 0; id < CHECKS; id++) begin
      if (violations[id] > 0) begin
        failures++;
        $display("failed %s: %0d of %0d cases, first: %s", check_names[id], violations[id], cases[id],
                 first_violation[id]);
      end else if (cases[id] == 0) begin
        failures++;
        $display("failed %s: no case was reached", check_names[id]);
      end else begin
        $display("passed %s: %0d cases", check_names[id], cases[id]);
      end
    end
    $display("cycles run %0d", edges);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
