Real-number model
=================

The model (model/boost_cycle.sv) computes one switching cycle at each rising clock edge from the loss equations of the discontinuous boost (Katic, thesis, section 4.2). It is closed around the search logic of rtl/search.sv by model/steady_boost_model.sv, which runs a number of cycles at a matched source and prints the figures of the last ones in the converter bench's terms. It runs in Icarus, in well under a second for 48 cycles.

Cycle
-----

The source is 2·Vin behind 212 Ω into the 10 µF input capacitor, and storage is held at its corner voltage, as the converter bench's stiff load holds it. A cycle runs through these phases.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Phase
     - Equations
   * - nMOS on
     - For τN, L·di/dt = vin − i·(RL + Rn) and C_in·dvin/dt = (2·Vin − vin)/212 Ω − i, stepped together 256 times. The input energy is the integral of vin·i, and the peak current Ipk is i at the end.
   * - Dead time
     - sw reaches storage t_sw = t_noff + Q_sw/Ipk after qn falls, and the pMOS gate falls at t_gate = tap(sel) + t_trig + t_pon. An early gate (t_sw > t_gate) leaves sw short by ΔV = Ipk·(t_sw − t_gate)·(Vst − vin)/Q_sw, and storage loses C_x·ΔV²/2. A late gate lets the body diode carry the current at Vst + Vd until the gate falls.
   * - pMOS on
     - For τP = width(code) + t_poff − t_pon, the current relaxes towards (vin − Vst)/(RL + Rp) with the time constant L/(RL + Rp). Storage takes Vst times the charge.
   * - Turn-off
     - A positive current Ioff is carried into storage by the body diode, Ioff²·L/(2·(Vst + Vd − vin)) of charge. A reverse current returns Ioff²·L/(2·(vin + Vdn)) to the input through the nMOS diode, and the rest of its energy is lost there.
   * - Ring
     - The damper returns Q_sw to the input and dissipates Q_sw·(Vst − vin)/2.
   * - Decision
     - Without a pMOS turn-off (a blocked cycle) no bit is taken. Otherwise early is set when (Ioff·t_d − (Vst − vin)·t_d²/(2L))·(Vst − vin)/Q_sw exceeds the sampler offset, which is sw against storage at the decision instant t_d after the gate rises, with sw parabolic about storage as long as the diode is off.
   * - Rest of the period
     - The source recharges the input capacitor exponentially, and the source energy is integrated in closed form.
   * - Controller
     - The idle power of both rails over the period plus the energy of one cycle.

Efficiency is the energy into storage less the controller energy, over the energy into the converter from the input node, over the window. This is the converter bench's definition, so the two compare directly. The substrate loss of body-diode conduction in silicon is a term of its own: the vertical PNP of the pMOS drain (β of 16 in the kit) sends β/(β + 1) of every diode charge to the substrate. ngspice does not show that loss, so it is printed apart (substrate_loss_uw, silicon_efficiency_pct, silicon_net_power_uw) and left out of the figures compared with the transistors.

Parameters
----------

The model bench (model/extract.py, command bench model) runs the project's block decks at the corner through signoff's header and netlist, with the deadtime and sampler extracted as in every other bench, and writes the parameters into its run folder. No figure is shared with other benches.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
     - Figures
   * - τN
     - pulse_n
     - tau_n_us
   * - One-shot widths of codes 0 to 15, trigger to qp delay, energy of a pulse
     - oneshot_table
     - tau_code0 to tau_code15, trigger_delay_ns, pulse_energy_pj
   * - Dead-time taps, energy of a line
     - deadtime_taps
     - delay_sel0_ns to delay_sel7_ns, cycle_energy_pj
   * - nMOS on-resistance and turn-off delay, driver energy and idle current
     - switch_n, pulse_n
     - ron_ohm, t_off_ns, qn_late_fall_delay_ns, vctl_energy_pj, vctl_idle_na
   * - pMOS on-resistance, gate delays, driver and level-shifter energy, idle currents
     - switch_p
     - ron_ohm, t_on_ns, t_off_ns, vst_ctl_energy_pj, vctl_energy_pj, vst_ctl_idle_na, vctl_idle_na
   * - Charge of sw from the input level to storage, diode drops at 8 mA
     - switch_node
     - switch_charge_pc, pmos_diode_drop_v, nmos_diode_drop_v
   * - Decision instant after the gate rises, sampler energy and idle current
     - sampler
     - strobe_delay_ns plus done_ns, vctl_energy_pj, vst_ctl_energy_pj, vctl_idle_na
   * - Sampler offset
     - sampler_offset, without its mismatch, so the systematic offset
     - offset_mv
   * - Bias and pulse_n power
     - pulse_n
     - bias_power_nw, vctl_power_nw
   * - Search logic leakage and energy of a cycle
     - search_power
     - idle_power_nw, cycle_energy_pj
   * - Leakage of the one-shot and the dead-time delay at rest
     - timing_idle
     - oneshot_idle_nw, deadtime_idle_nw

switch_node, search_power and timing_idle are decks written for the model. The switch_node deck holds sw at the input through the damper while the bias starts, then charges it with 8 mA from the input level to storage through both switches and the sampler's attenuator with the 15 pF of the board, and reverses the current into the nMOS diode. The search_power deck clocks the synthesised logic on its cell transistors with inverter loads on every output. The timing_idle deck fires the dead-time delay into the one-shot at code 8 once on the real bias, with the one-shot's real next stages, and reads the supply current of each at rest 10 us later.

The model bench prints the model's figures at 60 mV over 32 cycles (window of 8) and the net output power at 15 mV. Its row model_input holds the input voltage at 60 mV to the 54 to 66 mV window at every corner, and the stretch row model_low_input prints the net power at 15 mV. The bench takes about 3 minutes a corner on one thread. The circuit fault tests/faults/pulse_n_threshold_length.patch lengthens the threshold resistor of the τN timer to the bias resistor's length. A run of the model bench and pulse_n on a patched copy at tt read τN = 18.28 µs and a model input of 42.1 mV, so the fault moves both tau_n and model_input out of their windows. Its fault entry names tau_n, the cheaper of the two rows.

model/parameters_tt.txt is written by ``make parameters`` from the model bench at tt and is read by the search logic's self-checking bench.

Agreement
---------

The agreement bench (model/agreement.py) makes the same block runs, runs the model at 60 mV over 8 cycles with a window of 4, then the whole transistor converter (benches/converter.sp on the same header and netlist, stopped after 8 cycles) over the same cycles, measured by measure/converter.py, and prints the difference of the two efficiencies. The converter settles by cycle 2 at tt, so the window of 4 lies after settling, and the shorter run saves a third of the converter bench's time. Its row model_agreement allows 3 percentage points at tt.

Results are in the datasheet, with the run that gave each figure.

Sweep
-----

``make sweep`` runs the model bench at the three corners, then the model from 10 to 120 mV of matched input in steps of 5 mV, 48 cycles with a window of 8 at each point, and writes doc/model_sweep.csv and doc/model_sweep.png by model/sweep.py. A point is locked when the codes of its window lie in one or two adjacent codes. For each corner the generator prints the lowest input from which every higher point is locked with a positive net output power, once with and once without the substrate loss.

What the model leaves out
-------------------------

- The ring after turn-off is not integrated. Its energy above the input level is taken as lost in the damper, and a reverse current's inductor energy returns to the input through the nMOS diode in one step.
- The junction capacitance of sw enters only as its charge from the input level to storage, measured at 8 mA, so the dead time and the sampler's parabola use one mean capacitance.
- The decision instant is taken as the strobe delay plus the time from strobe to done in the sampler bench. The StrongARM follows its input for only part of that time, so the model's lock sits somewhat further from zero current than the transistors' when the decision is slow.
- The controller energy of a cycle is independent of the code, and the one-shot's energy is the mean over its 16 codes.
- Storage is held at its corner voltage, as the converter bench's stiff load holds it.
