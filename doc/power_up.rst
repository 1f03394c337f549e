Power-up with storage charged
=============================

The power_up bench ramps the control rail from 0 V to its corner value over 10 us while storage is at 1.8 V, the input capacitor at 60 mV and the clock running, and runs for 460 us, which covers the first two clock edges after ready.
The bias raises ready, the one-shot stays re-armed only by a fresh trigger, and the level shifter of switch_p holds the pMOS off until the control rail is up.

.. list-table:: power_up bench, schematic, ``signoff sim signoff/steady_boost.toml power_up --corner CORNER``
   :header-rows: 1

   * - Corner
     - Storage lost (mV)
     - Largest inductor current (mA)
     - ready after the ramp starts (us)
   * - tt
     - 0.086
     - 7.90
     - 17.4
   * - slow_cold
     - 0.022
     - 8.02
     - 24.2
   * - fast_hot
     - 0.180
     - 7.60
     - 14.0

The largest current in each run is the peak of the first ordinary nMOS cycle after ready.
Limits are 18 mV of storage and 10 mA.
The 1 ms ramp has not been run.
