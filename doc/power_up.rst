Power-up with storage charged
=============================

The power_up bench ramps the control rail from 0 V to its corner value over 10 us while storage is at 1.8 V, the input capacitor at 60 mV and the clock running, and runs for 460 us, which covers the first two clock edges after ready. The power_up_slow bench does the same with a 1 ms ramp and runs for 1.26 ms.
The bias raises ready, the one-shot stays re-armed only by a fresh trigger, and the level shifter of switch_p holds the pMOS off until the control rail is up.
Both benches start with the storage side at rest: sw at the input voltage and the switch_p driver in the state that its power-on hold sets, because storage has been charged for long. From 0 V on those nodes the pMOS gate started low, switched the pMOS on at t = 0 and rang the inductor until the damper closed.

.. list-table:: ``signoff sim signoff/steady_boost.toml power_up power_up_slow --corner tt,slow_cold,fast_hot``, deadtime and sampler extracted
   :header-rows: 1

   * - Ramp, corner
     - Storage lost (mV)
     - Largest inductor current (mA)
     - ready after the ramp starts (us)
   * - 10 us, tt
     - 0.079
     - 7.86
     - 13.7
   * - 10 us, slow_cold
     - 0.002
     - 7.73
     - 19.7
   * - 10 us, fast_hot
     - 0.178
     - 7.64
     - 11.3
   * - 1 ms, tt
     - 8.49
     - 9.34
     - 677.6
   * - 1 ms, slow_cold
     - 0.10
     - 9.74
     - 828.9
   * - 1 ms, fast_hot
     - 5.30
     - 8.69
     - 513.6

The largest current in each run is the peak of the first ordinary nMOS cycle after ready.
The first qn pulse after ready must be as long as the others. A pulse cut short opens the pMOS at code 8 with almost no inductor current, which then reverses and draws storage into the input. An early build of the matched timer did this at slow_cold (1.3 us pulse, -7.5 mA, 16.8 mV lost), and the comparator tail of pulse_n is now held biased at all times to avoid it.
Limits are 18 mV of storage and 10 mA.

Both ramps meet both limits.
While the converter waits for ready, the input capacitor charges from 60 mV towards the 120 mV of the open source with a time constant of about 2.1 ms, so it stands near 79 mV when the first cycle starts at slow_cold, and that cycle's peak is about a fifth above the running one.
The storage lost on the slow ramp is not understood: on the present circuits it is 8.49 mV at tt and 5.30 mV at fast_hot, with the inductor current reversing to -5.1 and -3.8 mA in some cycle of those runs, against 0.10 mV at slow_cold, and earlier revisions gave between 0.3 and 17.8 mV. Its cause has not been found, so the margin of the storage row on this ramp is not to be relied on.
