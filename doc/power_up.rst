Power-up with storage charged
=============================

The power_up bench ramps the control rail from 0 V to its corner value over 10 us while storage is at 1.8 V, the input capacitor at 60 mV and the clock running, and runs for 140 us. That covers ready and the first switching cycle, which starts at the clock edge of 50 us and ends about 15 us later. The power_up_slow bench does the same with a 1 ms ramp and runs for 1.14 ms, through the cycle that starts at the clock edge of 1.05 ms, the first on the full rail. Both runs stop before the next falling clock edge.
The bias raises ready, the one-shot stays re-armed only by a fresh trigger, and the level shifter of switch_p holds the pMOS off until the control rail is up.
Both benches start with the storage side at rest: sw at the input voltage and the switch_p driver in the state that its power-on hold sets, because storage has been charged for long. From 0 V on those nodes the pMOS gate started low, switched the pMOS on at t = 0 and rang the inductor until the damper closed.

.. list-table:: ``signoff sim signoff/steady_boost.toml power_up power_up_slow --corner tt,slow_cold,fast_hot``, deadtime and sampler extracted, every other block from its schematic
   :header-rows: 1

   * - Ramp, corner
     - Storage lost (mV)
     - Largest inductor current (mA)
     - ready after the ramp starts (us)
   * - 10 us, tt
     - 0.079
     - 7.85
     - 13.7
   * - 10 us, slow_cold
     - 0.002
     - 7.63
     - 19.6
   * - 10 us, fast_hot
     - 0.178
     - 7.58
     - 11.3
   * - 1 ms, tt
     - 0.314
     - 9.88
     - 677.5
   * - 1 ms, slow_cold
     - 0.257
     - 9.74
     - 828.8
   * - 1 ms, fast_hot
     - 1.019
     - 9.04
     - 513.6

The largest current on the 10 us ramp is the peak of its one switching cycle. On the 1 ms ramp it is that of the first cycle on the full rail at tt and fast_hot, and of the first cycle after ready at slow_cold.
The first qn pulse after ready must be as long as the others. A pulse cut short opens the pMOS at code 8 with almost no inductor current, which then reverses and draws storage into the input. An early build of the matched timer did this at slow_cold (1.3 us pulse, -7.5 mA, 16.8 mV lost), and the comparator tail of pulse_n is now held biased at all times to avoid it.
Limits are 18 mV of storage and 10 mA.

Both ramps meet both limits.
While the converter waits for ready, the input capacitor charges from 60 mV towards the 120 mV of the open source with a time constant of about 2.1 ms, so it stands near 79 mV when the first cycle starts at slow_cold, and that cycle's peak is about a fifth above the running one.
pulse_n starts a pulse only on a rising clock edge that follows ready.
At tt and fast_hot ready rises while clk is high, and the first pulse waits for the next rising edge (850 us and 650 us), on a control rail of 1.15 V and 0.98 V.
At slow_cold ready rises while clk is low, and the first pulse starts at the edge of 850 us.
Every cycle of the slow ramp starts on a clock edge. At slow_cold the bench shows a reversal to -2.78 mA that a copy of it with more nodes saved does not show (-0.85 mA), and the cause is not traced yet.
The current on the slow ramp has little margin at tt (9.88 mA), because the input capacitor charges for one more clock period before the first cycle than when ready started a pulse at once.
The note on the first nMOS pulse started by ready, among the design failure notes, gives the runs before and after the armed state of pulse_n.

Run length
----------

The two benches first ran until 460 us and 1.26 ms, one and two clock periods beyond the cycles above, and gave the same storage loss at every corner.
On the 10 us ramp the second cycle peaked slightly higher than the first (7.86, 7.73 and 7.64 mA at tt, slow_cold and fast_hot), so the current column now reads up to 0.1 mA lower. On the 1 ms ramp every figure is unchanged.
A saved run of each bench at tt counted the accepted time points.

.. list-table::
   :header-rows: 1

   * - Part of the run
     - 10 us ramp
     - 1 ms ramp
   * - Ramp until the first clock edge at 50 us
     - 1000
     - 4740
   * - Each switching cycle
     - 1340 to 1350
     - 1435 to 1613
   * - Each clock edge without switching
     - 260 to 300
     - 260 to 600
   * - Whole run before, after
     - 4953, 2462
     - 13210, 12530

On the 1 ms ramp the first 50 us, with the rail below 70 mV, took steps of about 10 ns, and the edges and cycles during the ramp are part of what the bench proves, so its run shortens by only one falling edge and one rising edge.
Those 10 ns steps followed a ring of sw of a few microvolts that the start under uic excites, and both benches now damp the inductor with 2 kohm for the first microsecond. On the 1 ms ramp at tt the first 20 us then take 119 time points in place of 2101 and the whole run 6693 in place of 11387. Bench run time gives the figures before and after.
Alone on one core (``/usr/bin/time`` of ``signoff sim signoff/steady_boost.toml power_up --corner tt -j 1``, and likewise for power_up_slow), power_up took 87 s against 169 s for the earlier run length, and power_up_slow 250 s against 252 s, measured one after the other on the same machine.
