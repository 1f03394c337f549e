Design review findings
======================

The plan was reviewed before any circuit existed, and a second review of the plan added cases S1 to S3.
Those findings were read against the plan and, where they quote the kit, against the kit's model files, and no circuit was simulated for them.
Cases S4 to S10 come from simulations of the first whole circuit on transistors: converter runs at the three corners, the search bench at fast_hot and the power-up benches, as each row states.
Cases R15 to R22 come from the review of the landed design at 7cbeb07, which read its files and simulated it: the whole CI on 2 cores, core_yield's 40 samples at slow_cold, converter waveforms at tt and slow_cold, edited copies of the drawn one-shot's extracted netlist, and block benches at slow_cold and fast_hot.
The last column names the bench or test that covers each case and says when that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Resetting both attenuator outputs while the nMOS conducts stores vst on the reference side, so every cycle reads early and the code runs to 15.
     - serious
     - The attenuators are reset to vcm while qp is high, when sw equals vst, released at the end of qp, and the comparator is strobed a fixed delay after the pMOS gate rises.
     - sampler bench (sw stepped by plus and minus 5 mV about vst through the real reset and strobe sequence); core_yield and zcs_residual in the converter bench
   * - R2
     - Power-up with storage charged leaves the level shifter and one-shot in an undefined state, and a pMOS left on rings storage into the input.
     - serious
     - switch_p powers up with the pMOS off, and the bias ready flag holds pulse_n, oneshot and the search in reset with both switches off.
     - switch_p bench (power-up case); power_up and power_up_slow benches with 10 us and 1 ms ramps at the three corners, summarised in the power-up note
   * - R3
     - Delays set by a poly resistor and a MIM capacitor spread by +27% and -23% over the corners, so τN and the one-shot step move too far.
     - serious
     - Thin-oxide MOS timing capacitors in inversion, thresholds and currents from one reference, τN and the one-shot within 10%, a 20 ns middle step, a bias trim as the fallback.
     - tau_n row on the pulse_n bench at the three corners (the threshold is now the bias current in a poly resistor); oneshot bench; the input voltage and extracted share printed by the converter bench; zcs_residual at every corner
   * - R4
     - The undamped ring after turn-off carries current into the next cycle and forces a fine time step over the whole run.
     - serious
     - A damper of about 1.2 kohm from sw to vin, closed from after the sample until the clock edge, and tmax set in every deck.
     - switch_n bench (sw settles to vin after the damper closes); converter run time recorded in the README
   * - R5
     - A one-shot range of 300 to 660 ns covers only 38 to 82 mV of input, and the dead-time taps stop at 8 ns.
     - serious
     - One-shot table from 110 to 950 ns with a fine middle, dead-time taps to 16 ns, a low-input guard that blocks the pMOS, a 0.75 uW controller target.
     - oneshot bench over all 16 codes; the model sweep from 10 to 120 mV (make sweep, doc/model_sweep.csv); the guard checks of the search logic's self-checking bench at 10 mV (search_bench)
   * - R6
     - A 260 kohm load lets storage drift from 1.80 V towards 2.0 V over the run, so the zero-current point moves and settling fails.
     - serious
     - A stiff load of 2 kohm returned to a source 16 mV below vstore, and a window that is void when the cycle-averaged vst moves by more than 5 mV.
     - converter bench; measurement unit tests with a drifting storage voltage
   * - R7
     - The first run-time budget needed about 200 CPU minutes in indivisible blocks.
     - serious
     - The damper of R4, faults aimed at short benches, a short model bench apart from the agreement bench, and a timed slow_cold run before bench minutes are set.
     - CI wall time and converter run times recorded in the README
   * - R8
     - A 4 um by 1 um input pair takes 2.4 mV of the offset budget alone.
     - minor
     - An 8 um by 2 um input pair.
     - core_yield
   * - R9
     - A late pMOS turn-on costs more in silicon than in ngspice, because the drain's vertical PNP sends body-diode current to the substrate.
     - minor
     - The dead-time table is biased late by at most 1 ns, and the model reports the substrate loss apart.
     - the decoder table in the search logic; the model's substrate loss (model bench, substrate_loss_uw and silicon_net_power_15mv_uw)
   * - R10
     - Taking the mean of the two rail powers halves the controller figure.
     - minor
     - Controller power is the sum of the window means on vctl and vst_ctl.
     - measurement unit tests with different known powers on the two rails
   * - R11
     - A strobe timed from qp moves with the level-shifter delay.
     - minor
     - The strobe follows the pMOS gate rising through vst/2 by a fixed delay.
     - sampler bench at the three corners in signoff/sampler.toml, on the extracted cell
   * - R12
     - A select change at the clock edge can fire the one-shot while the nMOS is on.
     - minor
     - The dead-time trigger is gated with qn low.
     - deadtime bench (select changed while qn is high); converter bench
   * - R13
     - The switches see about 2.5 V when sw overshoots storage by a diode drop.
     - minor
     - None in the circuit. The damper removes the negative swing, and the datasheet states the overshoot as a reliability caveat.
     - datasheet, caveats
   * - R14
     - At 15 mV input only 1.06 uW comes in, so the stretch row needs a controller below about 0.8 uW.
     - minor
     - The 0.75 uW controller target of R5.
     - control_power in the converter bench; model_low_input (stretch) on the model bench
   * - S1
     - The low-input guard, once it blocks the pMOS, keeps it blocked after the input recovers, because no strobe comes and the latch keeps "late".
     - serious
     - The search has a block output to the one-shot. After four blocked cycles one trial cycle runs at code 0, and only its fresh sample decides whether to block again.
     - search bench on the kit's cell transistors (block rises at code 0 and falls after four cycles)
   * - S2
     - With high resistors and fast oxide together the timing spreads by 1.18, and a 16 ns step table dithers between codes that leave 23% of the peak at turn-off.
     - serious
     - Codes 2 to 14 step by 20 ns from 360 to 600 ns, which covers spreads of 0.82 to 1.18.
     - oneshot_table at the three corners; the one-shot and the converter at the crossings (make crossings, the crossings note), where the passives move with the transistors
   * - S3
     - Efficiency is divided by the power actually drawn, so a short τN that lifts the input to 80 mV loses 11% of the available power unseen.
     - serious
     - The measurement voids the window when the mean input voltage lies outside 54 to 66 mV.
     - measurement unit tests at 50, 56, 64 and 70 mV
   * - S4
     - Long converter runs moved the search code by two to four steps at single cycles (12 in the first cycle after reset, 7 to 2 later), and so never settled.
     - serious
     - A latch that lands in its other state within the first short step after a long idle step is accepted by ngspice's truncation-error check. The board network of the converter and power-up benches carries a time-step guard with breakpoints before each clock edge, every 50 ns from 11.5 to 15.5 us after the rising edge and every 20 ns for 0.5 us after the falling edge. Gear integration and reltol 1e-4 are set once for every simulation, in the [spice] options of each configuration, and the sampler's bit and done latch nodes carry hold capacitance (S7).
     - converter bench at the three corners (settling and zcs_residual); the note on latch flips in doc/failures/; the same converter at tt with tolerances and guard steps ten times tighter is described in the converter run note
   * - S5
     - The 32-cycle converter took 31 to 68 minutes a corner, and CI took 44 to 49 minutes on 8 cores, so it would not land on 2 cores.
     - serious
     - The converter runs 12 cycles and is judged over the last 6. core_yield starts from the operating point with the control rail up and runs the one-shot and sampler sequences side by side, about 25 s a sample. The power-up benches start with the storage side at rest, which removes the inductor ring that the inconsistent start excited, and stop after the first switching cycle on the full rail. The models configuration times the one-shot's codes in one sequence. The whole of CI used 89.0 processor-minutes and took 16 minutes on 8 cores, and 102.2 processor-minutes and 52 minutes under ``taskset -c 0,1``.
     - converter run times and CI times in the README
   * - S6
     - The one-shot width depends on how soon the previous trigger came and on the maximum time step, because the shared nbias sags under the 25-unit sink.
     - serious
     - The overlap dummy on nbias is driven from the inverse of qp, which moves exactly when the sink's drain does, so the charge coupled at expiry is returned at once and not when trig falls. Every deselected timing unit is held at vss by a small nMOS, and the units are 1.36 um square to keep the 20 ns step. Benches that time the one-shot at a 20 ns step use gear integration with reltol 1e-4 and trtol 1, which leaves 0.2% of numerical error.
     - one_shot_recovery row on the oneshot_recovery bench at the three corners (at most 0.5%); oneshot bench; core_yield with triggers 1.8 us apart at a 20 ns step
   * - S7
     - The sampler bit toggled about 1 us before nMOS turn-off in a converter run at tt, which a blocked cycle would keep.
     - minor
     - The measurement counts every change of the bit outside the 300 ns after the one-shot ends. A converter run at fast_hot with the sampler's inner nodes saved showed the done latch and the bit latch flipping with no input, as the search flops did in S4. Each latch node now carries about 25 fF of hold capacitance, which the truncation-error check follows and which stands kicks from sw. On the drawn sampler a slow latch at slow_cold then decided up to 1.2 us late, so the latch is built of low-vt devices.
     - sampler_disturbance row on the converter bench at the three corners (no change outside the window at any corner)
   * - S8
     - Codes 1 to 4 take a dead-time tap up to 0.55 ns early.
     - minor
     - The measurement prints, over the settled window, how long the pMOS gate falls before sw reaches storage, how far below storage sw is then, and the longest body-diode conduction before turn-on.
     - dead_time_early row (at most 0.5 ns) on the converter bench at the three corners
   * - S9
     - Power-up had been run with a 10 us control-rail ramp only.
     - serious
     - A second power-up bench ramps the control rail over 1 ms. The input capacitor charges towards the open-circuit voltage while the converter waits for ready, so the first cycle's peak current is the largest of the run. On that ramp a ready that rose while clk was high started a pulse at once on a rail near 0.9 V and lost 8.49 mV of storage at tt, so pulse_n now arms on ready only while clk is low, and the first pulse waits for the next rising edge.
     - power_up_slow_storage and power_up_slow_current rows at the three corners
   * - S10
     - ngspice can write two rows with the same time at a breakpoint, and the measurement refused the whole file.
     - minor
     - The later of two rows with one time is kept, and only a time that falls back is refused.
     - measurement unit tests with a repeated and a falling time
   * - R15
     - The one-shot ends its ramp at an inverter's trip, so its widths follow the weak-inversion bias current. Code 8 spread with a sigma of 16% over 40 samples at slow_cold, and a part 3% long locks on code 1 there with about 30% of the peak left at turn-off.
     - serious
     - A comparator ends the ramp at the unit current times a res_high_po resistor, so the pulse is an R·C as τN is, and the current copies that make the ramp and the threshold are sized for a sigma of 3% at code 8.
     - fine_range_coverage row on core_yield (at least 38 of 40 samples at slow_cold whose codes 2 to 14 hold 427 to 521 ns); coverage printed by oneshot_table at each corner
   * - R16
     - The drawn one-shot is 50% long at code 8, from ramp and unit-net wiring, a detector output routed across rows, and a sink drawn as five 5 um fingers in another model bin, which LVS merges unnoticed.
     - serious
     - The bank is drawn as unit slices under a straight ramp spine with end dummies, local nets by hand, a fixed track for each global net, fingers in the schematic device's bin, and no router.
     - one_shot_coverage row of the one-shot's own configuration on its extracted cell at the three corners; the finger bin check of the layout script and its test
   * - R19
     - Block benches ran on an ideal bias and plain capacitive loads, and no wire load was estimated. The ideal 19.14 nA reversed the corner order of the one-shot (436 and 520 ns at slow_cold and fast_hot against 531 and 418 ns on the real bias).
     - serious
     - One-shot benches run on the bias block, and qp drives switch_p's input and the sampler's qp input. Estimated wire loads for the blocks not drawn are still to come.
     - oneshot_table, oneshot_recovery and core_yield on the bias block; the rest is in the pending list (bench_loads, wire_loads)
   * - R20
     - With code 15 at 950 ns an 80 mV input dithers between codes 14 and 15 and turns off at -5.4 mA every other cycle, about 11 points of efficiency.
     - serious
     - Code 15 at about 780 ns.
     - oneshot_table (code 15 at the three corners); the model sweep from 10 to 120 mV (make sweep)
   * - R22
     - The one-shot's threshold cannot be switched per pulse, because about 22 Mohm of res_high_po settles in tens of microseconds.
     - minor
     - The threshold is taken from pulse_n's, which is valid while qn is high, and held for the one-shot.
     - oneshot_table and core_yield with the real pulse_n; the one-shot's energy a pulse and idle power in the model bench, and control_power on the converter bench
   * - R23
     - sw rings to −0.39 to −0.51 V after turn-off, so 2.2 to 2.3 V of storage minus sw stands across the pMOS switch at every corner.
     - minor
     - None. Stated in the datasheet's caveats.
     - converter runs at a9d8713, no row
