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
     - 0.078
     - 7.85
     - 13.7
   * - 10 us, slow_cold
     - 0.022
     - 7.75
     - 19.7
   * - 10 us, fast_hot
     - 0.18
     - 7.61
     - 11.3
   * - 1 ms, tt
     - 0.333
     - 9.36
     - 677.5
   * - 1 ms, slow_cold
     - 2.81
     - 9.83
     - 828.9
   * - 1 ms, fast_hot
     - 5.22
     - 8.66
     - 513.2

The largest current in each run is the peak of the first ordinary nMOS cycle after ready.
The 10 us rows and the 1 ms row at slow_cold come from the pulse_n with 8 um by 4 um timer sources, and the 1 ms rows at tt and fast_hot from the revision before it. ready now rises 3.7 to 4.5 us earlier, because the larger gate load on pbias holds it low for longer while the ready ramp charges from a pbias mirror.
The first qn pulse after ready must be as long as the others. A pulse cut short opens the pMOS at code 8 with almost no inductor current, which then reverses and draws storage into the input. An early build of the matched timer did this at slow_cold (1.3 us pulse, -7.5 mA, 16.8 mV lost), and the comparator tail of pulse_n is now held biased at all times to avoid it.
Limits are 18 mV of storage and 10 mA.

The 1 ms ramp meets both limits, but the current at slow_cold only by 0.17 mA.
While the converter waits for ready, the input capacitor charges from 60 mV towards the 120 mV of the open source with a time constant of about 2.1 ms, so it stands near 79 mV when the first cycle starts at slow_cold, and that cycle's peak is about a fifth above the running one.
The storage lost on the slow ramp is not settled either: the same bench gave 12.1 mV at tt before the attenuator capacitors were split, and 17.8 mV with a revised one-shot and a wider time-step guard, against 0.33 mV here, and the inductor current reversed to between -1.0 and -4.1 mA in the first cycles of those runs. Its cause has not been found, so the margin of both rows on this ramp is not to be relied on.
