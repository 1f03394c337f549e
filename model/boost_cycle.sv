`timescale 1ns / 1ps

module boost_cycle #(
  parameter real INDUCTANCE = 100e-6,
  parameter real INDUCTOR_RESISTANCE = 0.3,
  parameter real SOURCE_RESISTANCE = 212.0,
  parameter real INPUT_CAPACITANCE = 10e-6,
  parameter real PERIOD = 200e-6,
  parameter real PNP_BETA = 16.0,
  parameter int NMOS_STEPS = 256
) (
  input  logic       clk,
  input  logic       ready,
  input  logic [3:0] code,
  input  logic [2:0] sel,
  input  logic       block,
  input  real        open_voltage,
  output logic       early,
  output logic       cycle_done
);

  // block parameters, read from the run's parameter file
  real tau_n;
  real width [16];
  real tap [8];
  real nmos_off_delay;
  real trigger_delay;
  real pmos_on_delay;
  real pmos_off_delay;
  real nmos_resistance;
  real pmos_resistance;
  real switch_charge;
  real pmos_diode_drop;
  real nmos_diode_drop;
  real decision_delay;
  real sampler_offset;
  real control_idle_power;
  real control_cycle_energy;
  real storage_voltage;

  // state and the last cycle's figures
  real input_voltage;
  real mean_input_voltage;
  real source_energy;
  real input_energy;
  real output_energy;
  real control_energy;
  real substrate_energy;
  real peak_current;
  real turn_off_current;
  real turn_on_lead;
  real pmos_time;

  string parameter_file;

  string names [64];
  real values [64];
  int entries = 0;

  function automatic real lookup(input string name, input real scale);
    for (int index = 0; index < entries; index++)
      if (names[index] == name) return values[index] * scale;
    $fatal(1, "parameter %s missing from %s", name, parameter_file);
    return 0;
  endfunction

  task automatic read_parameters(input string path);
    integer handle, count;
    string line, name;
    real value;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "cannot open the parameter file %s", path);
    while ($fgets(line, handle) != 0) begin
      // comment and blank lines
      count = $sscanf(line, "%s", name);
      if (count != 1 || name.substr(0, 0) == "#") continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2) $fatal(1, "unreadable line in %s: %s", path, line);
      for (int index = 0; index < entries; index++)
        if (names[index] == name) $fatal(1, "parameter %s given twice in %s", name, path);
      if (entries == 64) $fatal(1, "too many parameters in %s", path);
      names[entries] = name;
      values[entries] = value;
      entries++;
    end
    $fclose(handle);

    tau_n = lookup("tau_n_ns", 1e-9);
    for (int index = 0; index < 16; index++) width[index] = lookup($sformatf("width_%0d_ns", index), 1e-9);
    for (int index = 0; index < 8; index++) tap[index] = lookup($sformatf("tap_%0d_ns", index), 1e-9);
    nmos_off_delay = lookup("nmos_off_delay_ns", 1e-9);
    trigger_delay = lookup("trigger_delay_ns", 1e-9);
    pmos_on_delay = lookup("pmos_on_delay_ns", 1e-9);
    pmos_off_delay = lookup("pmos_off_delay_ns", 1e-9);
    nmos_resistance = lookup("nmos_resistance_ohm", 1);
    pmos_resistance = lookup("pmos_resistance_ohm", 1);
    switch_charge = lookup("switch_charge_pc", 1e-12);
    pmos_diode_drop = lookup("pmos_diode_drop_v", 1);
    nmos_diode_drop = lookup("nmos_diode_drop_v", 1);
    decision_delay = lookup("decision_delay_ns", 1e-9);
    sampler_offset = lookup("sampler_offset_mv", 1e-3);
    control_idle_power = lookup("control_idle_power_nw", 1e-9);
    control_cycle_energy = lookup("control_cycle_energy_pj", 1e-12);
    storage_voltage = lookup("storage_voltage_v", 1);
    if (entries != 15 + 16 + 8) $fatal(1, "%s holds %0d parameters, 39 expected", path, entries);
  endtask

  initial begin
    if (!$value$plusargs("parameters=%s", parameter_file))
      $fatal(1, "no +parameters=FILE given");
    read_parameters(parameter_file);
    early = 1'b0;
    cycle_done = 1'b0;
  end

  // one switching cycle, from the rising clock edge
  always @(posedge clk) begin : cycle
    real r_on, tau, step, current, source_current, voltage_time, i_final, decay, level, rest;
    real t_sw, t_gate, late, slope, i_on, shortfall, t_diode, span;
    real q_rise, q_late, q_on, q_off, e_out, e_early;

    cycle_done = 1'b0;
    source_energy = 0;
    input_energy = 0;
    output_energy = 0;
    substrate_energy = 0;
    peak_current = 0;
    turn_off_current = 0;
    turn_on_lead = 0;
    pmos_time = 0;
    voltage_time = 0;
    span = 0;
    control_energy = control_idle_power * PERIOD;

    // the code settles at the clock edge and is used after tau_n
    #(tau_n * 1e9);

    if (ready && open_voltage > 0) begin
      // nmos on for tau_n, input capacitor and source stepped with it
      r_on = INDUCTOR_RESISTANCE + nmos_resistance;
      step = tau_n / NMOS_STEPS;
      current = 0;
      repeat (NMOS_STEPS) begin
        source_current = (open_voltage - input_voltage) / SOURCE_RESISTANCE;
        source_energy += input_voltage * source_current * step;
        input_energy += input_voltage * current * step;
        voltage_time += input_voltage * step;
        current += (input_voltage - current * r_on) / INDUCTANCE * step;
        input_voltage += (source_current - current) / INPUT_CAPACITANCE * step;
      end
      span = tau_n;
      peak_current = current;

      // dead time: sw rises on the peak current while the gate chain runs
      t_sw = nmos_off_delay + switch_charge / peak_current;
      t_gate = tap[sel] + trigger_delay + pmos_on_delay;
      turn_on_lead = block ? 0 : t_sw - t_gate;
      q_rise = peak_current * (t_sw < t_gate ? t_sw : t_gate);
      i_on = peak_current;
      e_out = 0;
      e_early = 0;
      q_late = 0;
      if (!block && turn_on_lead > 0) begin
        // early: storage tops up the rest of sw through the pmos
        shortfall = peak_current * turn_on_lead * (storage_voltage - input_voltage) / switch_charge;
        if (shortfall > storage_voltage - input_voltage) shortfall = storage_voltage - input_voltage;
        e_early = switch_charge / (storage_voltage - input_voltage) * shortfall * shortfall / 2;
      end else if (!block) begin
        // late: the body diode carries the current until the gate falls
        late = -turn_on_lead;
        slope = (storage_voltage + pmos_diode_drop - input_voltage) / INDUCTANCE;
        i_on = peak_current - slope * late;
        if (i_on < 0) begin
          late = peak_current / slope;
          i_on = 0;
        end
        q_late = (peak_current + i_on) / 2 * late;
        e_out += storage_voltage * q_late;
        substrate_energy += storage_voltage * q_late * PNP_BETA / (PNP_BETA + 1);
      end

      // pmos on: first-order ramp towards the reverse current that storage would drive
      pmos_time = block ? 0 : width[code] + pmos_off_delay - pmos_on_delay;
      r_on = INDUCTOR_RESISTANCE + pmos_resistance;
      tau = INDUCTANCE / r_on;
      i_final = (input_voltage - storage_voltage) / r_on;
      decay = $exp(-pmos_time / tau);
      turn_off_current = i_final + (i_on - i_final) * decay;
      q_on = i_final * pmos_time + (i_on - i_final) * tau * (1 - decay);
      e_out += storage_voltage * q_on;

      // after turn-off: diode into storage, or reverse current back to the input
      if (turn_off_current > 0) begin
        slope = (storage_voltage + pmos_diode_drop - input_voltage) / INDUCTANCE;
        t_diode = turn_off_current / slope;
        q_off = turn_off_current * t_diode / 2;
        e_out += storage_voltage * q_off;
        substrate_energy += storage_voltage * q_off * PNP_BETA / (PNP_BETA + 1);
      end else begin
        slope = (input_voltage + nmos_diode_drop) / INDUCTANCE;
        t_diode = -turn_off_current / slope;
        q_off = turn_off_current * t_diode / 2;
      end
      input_energy += input_voltage * (q_rise + q_late + q_on + q_off);
      input_voltage -= (q_rise + q_late + q_on + q_off) / INPUT_CAPACITANCE;
      output_energy = e_out - e_early;

      // ring damped into vin: the sw charge comes back, its excess energy is lost
      input_energy -= input_voltage * switch_charge;
      input_voltage += switch_charge / INPUT_CAPACITANCE;
      control_energy += control_cycle_energy;

      // sampler: sw against storage at the decision instant, no strobe while blocked
      if (!block)
        early = (turn_off_current * decision_delay
                 - (storage_voltage - input_voltage) / INDUCTANCE * decision_delay * decision_delay / 2)
                * (storage_voltage - input_voltage) / switch_charge > sampler_offset;
    end

    // rest of the period: the source recharges the input capacitor
    rest = PERIOD - span;
    tau = SOURCE_RESISTANCE * INPUT_CAPACITANCE;
    level = open_voltage - input_voltage;
    decay = $exp(-rest / tau);
    source_energy += (open_voltage * level * tau * (1 - decay)
                      - level * level * tau * (1 - decay * decay) / 2) / SOURCE_RESISTANCE;
    voltage_time += open_voltage * rest - level * tau * (1 - decay);
    input_voltage = open_voltage - level * decay;
    mean_input_voltage = voltage_time / PERIOD;
    cycle_done = 1'b1;
  end

endmodule
