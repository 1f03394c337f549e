Converter runs
==============

The converter bench runs the whole circuit on transistors for 12 cycles from code 8, with the input capacitor at 60 mV and storage held near 1.8 V by the stiff load.
Its figures are taken over the last 6 cycles, which always lie after settling, because settling is counted as the first cycle from which the code stays in the band of those 6 cycles.
The drawn deadtime and sampler are simulated from their extracted netlists.
Every run is one thread with gear integration and reltol 1e-4, set once for every simulation in the [spice] options of the configuration, and the board network carries the time-step guard described in the note on latch flips in doc/failures/.
The pulse_n, pulse_n_mismatch and oneshot_recovery benches also set trtol 1, which resolves the few-nanosecond edges and steps that they measure. core_yield keeps the default, because it judges only the order of the one-shot widths.

Integration check
-----------------

The same 10-cycle converter at tt was run twice outside CI, once as the bench runs and once with every tolerance and step ten times tighter:

.. list-table::
   :header-rows: 1

   * - Setting
     - Bench
     - Tighter run
   * - reltol, abstol, vntol, chgtol
     - 1e-4, 1e-12 A, 1e-6 V, 1e-14 C
     - 1e-5, 1e-13 A, 1e-7 V, 1e-15 C
   * - Maximum step
     - 1 us
     - 100 ns
   * - Guard breakpoints across turn-off
     - every 50 ns
     - every 5 ns
   * - Codes, cycle by cycle
     - 8 7 6 7 6 7 6 7 6 7
     - 8 7 6 7 6 7 6 7 6 7
   * - Efficiency over the last 8 cycles
     - 92.396%
     - 92.374%
   * - Residual at turn-off, worst cycle
     - 3.43%
     - 3.33%
   * - Controller power
     - 0.2002 uW
     - 0.2029 uW
   * - Analysis time
     - 1,030 s
     - 5,108 s

The code sequence is the same, and the efficiency differs by 0.02 points, against the 0.2 points allowed.
Both runs used ``signoff sim signoff/steady_boost.toml converter --corner tt`` with the stop time at 2.055 ms and the measurement at 10 cycles, on the circuits as they were before the one-shot's dummy was retimed and the attenuator capacitors were split for the drawn sampler, and with the guard then ending 15.5 us after the clock edge.
