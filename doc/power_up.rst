Power-up with storage charged
=============================

The power_up bench ramps the control rail from 0 V to its corner value over 10 us while storage is at 1.8 V, the input capacitor at 60 mV and the clock running, and runs for 460 us, which covers the first two clock edges after ready. The power_up_slow bench does the same with a 1 ms ramp and runs for 1.26 ms.
The bias raises ready, the one-shot stays re-armed only by a fresh trigger, and the level shifter of switch_p holds the pMOS off until the control rail is up.

.. list-table:: ``signoff sim signoff/steady_boost.toml power_up --corner CORNER`` and the same for power_up_slow, schematic
   :header-rows: 1

   * - Ramp, corner
     - Storage lost (mV)
     - Largest inductor current (mA)
     - ready after the ramp starts (us)
   * - 10 us, tt
     - 0.116
     - 7.95
     - 17.4
   * - 10 us, slow_cold
     - 0.049
     - 8.07
     - 24.2
   * - 10 us, fast_hot
     - 0.192
     - 7.65
     - 14.0
   * - 1 ms, tt
     - 17.8
     - 9.43
     - 677.5
   * - 1 ms, slow_cold
     - 6.18
     - 10.05
     - 828.9
   * - 1 ms, fast_hot
     - 10.99
     - 8.72
     - 513.2

The largest current in each run is the peak of the first ordinary nMOS cycle after ready.
Limits are 18 mV of storage and 10 mA.

The 1 ms ramp misses the current limit at slow_cold and meets the storage limit at tt with only 0.2 mV to spare.
While the converter waits for ready, the input capacitor charges from 60 mV towards the 120 mV of the open source with a time constant of about 2.1 ms, so it stands near 79 mV when the first cycle starts at slow_cold, and that cycle's peak is about a third above the running one.
Storage loses charge over the same wait, and the likely path is the storage rail of the controller, whose level shifters can conduct from both sides while the control rail crosses the middle of its range; no run has metered that rail yet.
Neither is mended. The current row at slow_cold stays listed as open with its figure.
