Bench run time
==============

Every bench runs on one thread with gear integration and reltol 1e-4. Its time step comes from the truncation check, bounded by the maximum step of its ``.tran`` line and by the breakpoints of its sources. A bench whose maximum step is short against the span it covers spends most of its time points on idle stretches, and a bench with a lightly damped network can spend them following a ring far too small to matter.

The benches below were shortened without changing their stimulus, their measurements or any limit. The converter, core_yield, the one-shot benches and timing_idle were not touched.

Changes
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Change
     - Why it holds
   * - power_up, power_up_slow
     - 2 kohm across the inductor for the first microsecond (``benches/power_up.inc``)
     - The cells that start from 0 V under uic settle within a nanosecond, and the sampler's reset shifter on storage kicks sw 8 uV away from vin through the attenuators. The undamped inductor then rang at about 3.6 MHz, and because the truncation check of the inductor scales with its flux, which was only that of the ring, the ring held the 1 ms ramp to 10 ns steps for its first 50 us. The rail is at most 0.15 V while the load is present.
   * - pulse_n, pulse_n_mismatch
     - maximum step 1 us in place of 50 ns, with breakpoints 20, 10 and 5 ns before each clock edge
     - The idle spans between pulses took steps of 50 ns. The breakpoints bound the steps into each edge, as the board guard does for the converter.
   * - switch_p_powerup
     - maximum step 2 us in place of 0.5 us on the 1 ms ramp
     - Nothing on the slow ramp moves faster than the ramp. The 10 us ramp keeps its 5 ns step, because its ``lsb`` peak of a few microvolts follows the step.
   * - sampler
     - maximum step 2 ns in place of 0.5 ns
     - The decision takes about 15 ns with the weak tail, and the truncation check keeps the steps short through it.
   * - switch_p
     - maximum step 5 ns in place of 1 ns
     - The 10 us ramp and the idle spans between the two pulses took 1 ns steps.
   * - deadtime_taps
     - maximum step 0.5 ns in place of 0.2 ns
     - The delays are edges of the eight lines, which the truncation check resolves.

Processor time
--------------

Each pair below ran side by side on the same machine, the earlier decks from a copy of revision a32601c and the present ones from this tree, with ``/usr/bin/time`` around ``signoff sim`` at tt. The mismatch benches ran seeds 1 to 3 one at a time (``--samples 3 -j 1``), and the time a sample is a third of the total.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before (s)
     - After (s)
     - Runs in CI
     - Saved in CI (s)
   * - power_up_slow
     - 348.0
     - 225.4
     - 3 corners
     - 368
   * - power_up
     - 127.0
     - 111.9
     - 3 corners
     - 45
   * - pulse_n_mismatch, a sample
     - 13.5
     - 6.8
     - 30 samples
     - 200
   * - switch_p_powerup, a sample
     - 7.4
     - 5.3
     - 60 samples
     - 128
   * - pulse_n
     - 23.4
     - 10.7
     - 3 corners
     - 38
   * - sampler
     - 23.3
     - 10.9
     - 3 corners in each of two configurations
     - 74
   * - deadtime_taps
     - 39.3
     - 28.6
     - 3 corners in deadtime.toml
     - 32
   * - model, whose block runs include pulse_n, deadtime_taps, switch_p and sampler
     - 191.5
     - 135.0
     - 3 corners, and the same block runs once more in the agreement bench
     - 226

Together that is about 1110 processor-seconds (18.5 minutes) of the whole of CI, counted at these single-run times. On 8 cores, with eight simulations side by side, each run takes longer than alone, so the saving there is likely larger, but no whole CI run has been made to show it.

Figures
-------

Every figure below compares the present decks with the CI run on a clean clone at 3ff086b, whose benches are those of a32601c, at every corner and sample that CI runs for the row, except where a note says otherwise.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corners, samples
     - Largest change
   * - power_up
     - tt, slow_cold, fast_hot
     - storage lost unchanged (0.079, 0.002 and 0.178 mV), largest current within 0.6 uA (7.8468, 7.6283 and 7.5840 mA), ready within 3 ns
   * - power_up_slow
     - tt, slow_cold, fast_hot
     - largest current within 0.2 uA (9.8798, 9.7441 and 9.0397 mA), ready within 10 ns, storage lost 0.314 and 1.018 mV against 0.314 and 1.019 mV at tt and fast_hot
   * - pulse_n_mismatch
     - tt, seeds 1 to 30
     - τN within 1.5 ns in every sample, 0.5 ns shorter on average (lowest 12.4119 against 12.4134 us at seed 23, highest 14.9233 against 14.9236 us at seed 19)
   * - pulse_n
     - tt, slow_cold, fast_hot
     - τN within 1.5 ns (13.7076, 13.4444 and 13.1688 us), qn_late delays within 0.1 ns, bias power within 0.001 nW
   * - switch_p_powerup
     - tt and slow_cold, seeds 1 to 30
     - pMOS gate minimum unchanged (1.8 V), ``lsb_peak_uv`` unchanged, the 1 ms ramp's own ``lsb`` peak up to 0.74 uV higher, below the 10 us ramp's in every sample
   * - sampler, in steady_boost.toml and sampler.toml
     - tt, slow_cold, fast_hot
     - every bit unchanged, done within 0.15 ns, strobe delay within 0.075 ns, energies within 2.5%, idle current within 0.15%
   * - deadtime_taps, in deadtime.toml
     - tt, slow_cold, fast_hot
     - every delay within 28 ps (0.11%), energy within 0.08%
   * - model
     - tt
     - efficiency 93.3413% against 93.3305%, the same codes at 60 mV and 15 mV, net power at 15 mV 0.5319 against 0.5312 uW, turn-on lead 0.633 against 0.733 ns

Each changed deck was also run with its measured nodes left out of ``.save`` (power_up and power_up_slow cut short at 30 us and 100 us). Every one printed its errors and none of the figures whose measurement failed.

Numerical notes
---------------

pulse_n's ``vctl_power_nw`` at fast_hot read 61.3 nW against 56.7 nW in the CI run. The same earlier deck run alone gave 60.4 nW, with 10 ns steps 60.8 nW and with breakpoints every 20 ns after each clock edge 62.7 nW. The spread comes from a self-timed event about 200 ns after the falling clock edge, whose crowbar charge follows the time step, so the figure carries about 5% of numerical spread at fast_hot whatever the step, and it moved by 1.5% at tt. It enters the model's controller power, and the model's efficiency at tt moved by 0.011 points.

At slow_cold power_up_slow now reverses to -0.86 mA after its first cycle and loses 0.103 mV of storage, against -2.78 mA and 0.257 mV in the CI run. A copy of the earlier bench with more nodes saved had already read -0.85 mA, so the reversal follows incidental details of the run. Both readings are far inside the 18 mV limit, and the row is set by fast_hot.

Linear solver
-------------

ngspice solves with Sparse 1.3 unless a deck asks for KLU. The converter, the two power-up benches, the search bench and the search-power deck hold the kit's cell netlist of the search logic, whose matrix is large enough for KLU to pay, and they set ``.option klu``.
Two cycles of the converter at fast_hot, run side by side from the netlist of one converter run with the old one-shot schematic, took 166.8 s of analysis with Sparse and 130.9 s with KLU, with 4102 and 4098 time points.
Measured over the second cycle, efficiency was 88.3996 and 88.3997%, the residual 1.19 and 1.18%, and the early turn-on 0.514 and 0.515 ns.
The search bench took 289 s against 380 s at tt with no checkpoint missed either way, and pulse_n and three seeds of sampler_offset gave the same figures to every printed digit with either solver (``signoff sim signoff/steady_boost.toml search pulse_n sampler_offset --corner tt --samples 3 -j 3``, both trees side by side).
sampler_offset took 125 s against 102 s with KLU in that pair, so the small block decks keep Sparse. sampler_noise must keep it in any case, because KLU breaks .noise.

Tried and left out
------------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Trial
     - Result
   * - sampler_offset
     - fine sweep at 2 ns in place of 0.5 ns
     - 7 of the 30 offsets moved by one fine step (0.2 mV), the three-sigma bound read 10.756 against 10.684 mV, and seed 1 alone saved 4.5 s of 33 s. Most of its time goes to the Newton iterations of the decisions and the stimulus edges, not to the step limit.
   * - power_up_slow
     - maximum step 5 us in place of 1 us
     - ready moved by 0.7 us and the largest current by 1.7 uA, for 12% fewer time points
   * - search
     - maximum step 200 ns in place of 20 ns, with breakpoints 20, 10 and 5 ns before each clock edge
     - no checkpoint missed at tt, slow_cold and fast_hot and the idle power within 0.4%, with 31% fewer time points, but 48.6 s against 49.6 s of processor time at tt, because the time goes to the Newton iterations of the clock edges
   * - power_up, power_up_slow
     - rest levels of the sampler's reset shifter in ``.ic`` in place of the damping
     - the ring dropped to 0.33 uV but still held the first 20 us to short steps (994 time points against 119 with the damping, power_up_slow at tt)

switch_n, switch_node, search_power, bias_startup and sampler_noise were not tried.
