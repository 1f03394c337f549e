`timescale 1ns / 1ps

module steady_boost_model;

  localparam real PERIOD_NS = 200_000.0;
  localparam real SOURCE_RESISTANCE = 212.0;
  localparam int MAX_CYCLES = 4096;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       ready = 1'b1;
  logic       early;
  logic       cycle_done;
  logic       block;
  logic [3:0] code;
  logic [2:0] sel;
  real        open_voltage;

  search logic_core (.clk, .rst_n, .ready, .early, .code, .sel, .block);
  boost_cycle stage (.clk, .ready, .code, .sel, .block, .open_voltage, .early, .cycle_done);

  // per-cycle record
  int  codes [MAX_CYCLES];
  bit  blocked [MAX_CYCLES];
  real input_energy [MAX_CYCLES];
  real output_energy [MAX_CYCLES];
  real control_energy [MAX_CYCLES];
  real substrate_energy [MAX_CYCLES];
  real source_energy [MAX_CYCLES];
  real input_voltage [MAX_CYCLES];
  real residual [MAX_CYCLES];
  real lead [MAX_CYCLES];

  int cycles = 32;
  int window = 8;
  int trace = 0;
  real input_mv = 60.0;
  int count = 0;

  always @(posedge cycle_done) begin
    if (count < MAX_CYCLES) begin
      codes[count] = code;
      blocked[count] = block;
      input_energy[count] = stage.input_energy;
      output_energy[count] = stage.output_energy;
      control_energy[count] = stage.control_energy;
      substrate_energy[count] = stage.substrate_energy;
      source_energy[count] = stage.source_energy;
      input_voltage[count] = stage.mean_input_voltage;
      residual[count] = stage.peak_current > 0 ? stage.turn_off_current / stage.peak_current : 0;
      lead[count] = stage.turn_on_lead;
      if (trace != 0)
        $display("cycle %0d code %0d block %0d vin %.2f mV peak %.3f mA off %.3f mA lead %.2f ns early %0d",
                 count, code, block, stage.input_voltage * 1e3, stage.peak_current * 1e3,
                 stage.turn_off_current * 1e3, stage.turn_on_lead * 1e9, early);
    end
    count++;
  end

  function automatic int first_settled_cycle();
    int low, high, first;
    low = 15;
    high = 0;
    for (int index = cycles - window; index < cycles; index++) begin
      if (codes[index] < low) low = codes[index];
      if (codes[index] > high) high = codes[index];
    end
    if (high - low + 1 > 2) return -1;
    first = cycles;
    for (int index = cycles - 1; index >= 0; index--) begin
      if (codes[index] < low || codes[index] > high) break;
      first = index;
    end
    return first;
  endfunction

  initial begin
    real e_in, e_out, e_control, e_substrate, e_source, vin_sum, worst_residual, worst_lead, span;
    string history;
    int settled;
    int blocked_count;

    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("window=%d", window));
    void'($value$plusargs("trace=%d", trace));
    if (!$value$plusargs("input_mv=%f", input_mv)) $fatal(1, "no +input_mv=VALUE given");
    if (cycles > MAX_CYCLES || window < 1 || window > cycles)
      $fatal(1, "a window of %0d cycles does not fit a run of %0d", window, cycles);

    // matched source, input capacitor precharged to the matched point
    open_voltage = 2 * input_mv * 1e-3;
    stage.input_voltage = input_mv * 1e-3;
    rst_n = 1'b0;

    #1000 rst_n = 1'b1;
    #49000;
    repeat (cycles) begin
      clk = 1'b1;
      #(PERIOD_NS / 2) clk = 1'b0;
      #(PERIOD_NS / 2);
    end
    if (count < cycles) $fatal(1, "%0d cycles recorded, %0d expected", count, cycles);

    e_in = 0;
    e_out = 0;
    e_control = 0;
    e_substrate = 0;
    e_source = 0;
    vin_sum = 0;
    worst_residual = 0;
    worst_lead = -1;
    blocked_count = 0;
    for (int index = cycles - window; index < cycles; index++) begin
      e_in += input_energy[index];
      e_out += output_energy[index];
      e_control += control_energy[index];
      e_substrate += substrate_energy[index];
      e_source += source_energy[index];
      vin_sum += input_voltage[index];
      if (blocked[index]) blocked_count++;
      if (!blocked[index]) begin
        if ((residual[index] < 0 ? -residual[index] : residual[index]) > worst_residual)
          worst_residual = residual[index] < 0 ? -residual[index] : residual[index];
        if (lead[index] > worst_lead) worst_lead = lead[index];
      end
    end
    span = window * PERIOD_NS * 1e-9;

    history = "";
    for (int index = 0; index < cycles; index++) history = {history, $sformatf(" %0d", codes[index])};
    $display("codes%s", history);

    $display("vin_mv = %.6g", vin_sum / window * 1e3);
    $display("source_power_uw = %.6g", e_source / span * 1e6);
    $display("extracted_pct = %.6g",
             100 * e_source / span / (open_voltage * open_voltage / 4 / SOURCE_RESISTANCE));
    $display("control_power_uw = %.6g", e_control / span * 1e6);
    $display("net_power_uw = %.6g", (e_out - e_control) / span * 1e6);
    $display("substrate_loss_uw = %.6g", e_substrate / span * 1e6);
    $display("silicon_net_power_uw = %.6g", (e_out - e_substrate - e_control) / span * 1e6);
    $display("blocked_cycles = %0d", blocked_count);
    if (e_in > 0) begin
      $display("efficiency_pct = %.6g", 100 * (e_out - e_control) / e_in);
      $display("silicon_efficiency_pct = %.6g", 100 * (e_out - e_substrate - e_control) / e_in);
    end
    if (worst_lead > -1) begin
      $display("zcs_residual_pct = %.6g", 100 * worst_residual);
      $display("turn_on_lead_ns = %.6g", worst_lead * 1e9);
    end
    settled = first_settled_cycle();
    $display("settled = %0d", settled >= 0);
    if (settled >= 0) $display("settle_cycles = %0d", settled);
    $finish;
  end

endmodule
