Mismatch
========

Three short benches hold the blocks whose function rests on matched devices to the kit's mismatch models.
Each one sets the kit's mismatch switch (``mc_mm_switch``) in the deck, and signoff gives sample N the seed N, so the samples of every run below are seeds 1 to 30.
Every matched device is its own instance, because copies made with ``m`` share one draw.
Every figure comes from the schematic view, except the sampler's, which come from its drawn cell, extracted.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Figure
     - Time a sample
   * - pulse_n_mismatch
     - pulse_n with the real bias and its next stages, clock through 1 kohm, on-time of the second cycle
     - ``tau_n_us``
     - 9 s
   * - sampler_offset
     - sampler with qp and gate_up in the order and spacing that switch_p gives them, sw stepped away from storage 1 ns after qp falls, search logic inputs as load
     - ``offset_mv`` and ``offset_abs_mv``
     - 20 s
   * - switch_p_powerup
     - switch_p with storage at 1.8 V, vctl ramped from 0 V over 10 us and then over 1 ms on the same sample, sampler as the load on gate_up
     - ``gate_min_v``, and ``lsb_peak_uv`` beside it
     - 5 s

The sampler offset is the step of sw against storage at which the bit turns from late to early.
The bench first steps sw by 2 mV a cycle from -16 mV to +16 mV, then sweeps again in 0.2 mV steps from 2 mV below to 1.2 mV above the transition, on the same sample, so the offset is resolved to 0.1 mV.
The coarse sweep takes time steps of up to 2 ns and the fine sweep of up to 0.5 ns, because the coarse sweep only places the fine one. A fine sweep at 2 ns moved 7 of the 30 offsets by one fine step, so it keeps 0.5 ns.
The first cycle of a sweep can read early close to the transition (0.5 mV below it at seed 19, in a trial fine sweep that started 1.2 mV below), so the fine sweep starts 2 mV below.
With the earlier sweeps (both at 0.5 ns, the fine one over 2 mV each side) every one of the 30 offsets, and so the mean and three sigma, came out the same. The 30 samples took 539 s of processor time against 813 s, one at a time on a shared machine, and seed 1 took 20.0 s against 25.9 s with the two decks side by side on one core each.
Qp is 150 ns long, near the shortest one-shot code, so the 300 ns cycles keep each sample short.
A sample whose bits are not ordered, or whose fine sweep misses the coarse transition, prints an error and fails.
An offset beyond the coarse sweep is printed as its bound (16.5 mV), which fails the row.

The power-on state of switch_p is judged on the pMOS gate, which must stay within 0.1 V of storage over both ramps.
The level shifter node that the power-on hold keeps low (``lsb``) is printed beside it, because the gate does not move at all and only ``lsb`` shows what the mismatch does.
The 1 ms ramp takes time steps of up to 2 us and the 10 us ramp of up to 5 ns, because the peak of ``lsb`` on the short ramp, a few microvolts, follows the step. pulse_n_mismatch takes steps of up to 1 us between pulses, with breakpoints just before each clock edge. Bench run time compares both with their earlier steps, which the times a sample in the table above still describe.
In the sampler bench vcm comes from a 0.8 V source through 100 kohm, as in the sampler block bench, because an error of vcm is common to both attenuators.

Results
-------

The clean-clone CI run at 83bce08 (8 cores, seeds 1 to 30, deadtime, sampler and one-shot extracted) gave the figures below for the present circuits: pulse_n with its threshold hold, the sampler's input pair as four 2 um instances a side in common centroid, and the drawn comparator one-shot.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Samples
     - Mean
     - Sigma
     - Range
     - Limit
   * - τN (us)
     - tt
     - 30
     - 13.97
     - 0.60
     - 12.55 to 15.01
     - 12.33 to 15.07
   * - sampler offset (mV)
     - tt
     - 30
     - 2.89
     - 3.17
     - -4.5 to 7.9
     - magnitude under 15, mean ± 3 sigma within ±15 (12.41)
   * - pMOS gate during power-up (V)
     - tt and slow_cold
     - 30 each
     - 1.800
     - 0
     - 1.800
     - at least 1.7
   * - one-shot code 8 (ns), core_yield
     - slow_cold
     - 40
     - 587.6
     - 30.5 (5.2%)
     -
     - sigma 3% sought; 22 of 40 samples hold the fine range against 38

The tables that follow come from the earlier run named below them, on the circuits before the arm latch of pulse_n and the one-shot on R·C.


.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Samples
     - Mean
     - Sigma
     - Worst sample
     - Limit
     - Result
   * - τN (us)
     - tt
     - 30
     - 13.87
     - 0.61
     - 14.92 (seed 19), lowest 12.41 (seed 23)
     - 12.33 to 15.07
     - met
   * - sampler offset (mV)
     - tt
     - 30
     - 2.03
     - 2.89
     - 7.3 (seed 11)
     - magnitude under 15, and mean ± 3 sigma within ±15
     - met
   * - pMOS gate during power-up (V)
     - tt
     - 30
     - 1.800
     - 0
     - 1.800
     - at least 1.7
     - met
   * - ``lsb`` peak during power-up (uV)
     - tt
     - 30
     - 3.38
     - 0.80
     - 5.54 (seed 13)
     -
     -
   * - pMOS gate during power-up (V)
     - slow_cold
     - 30
     - 1.800
     - 0
     - 1.800
     - at least 1.7
     - met
   * - ``lsb`` peak during power-up (uV)
     - slow_cold
     - 30
     - 22.10
     - 7.39
     - 40.96 (seed 13)
     -
     -

The pMOS gate sits at storage through both ramps in every sample, to the precision of the printout.
The highest ``lsb`` of every sample comes on the 10 us ramp (below 1 uV on the 1 ms ramp), and even at slow_cold it is more than four orders of magnitude below the trip point of the driver that follows.

The figures of the earlier table come from the CI run on a clean clone under ``taskset -c 0,1`` (``bash .ci/run``) at b5bc225, before the arm latch of pulse_n and the one-shot on R·C, and the times a sample from the same run, two at a time, except that of sampler_offset, which is seed 1 of the present sweep alone on one core. The same benches run alone with:

.. code-block:: sh

   signoff sim signoff/steady_boost.toml pulse_n_mismatch --corner tt --samples 30 -j 2
   signoff sim signoff/steady_boost.toml sampler_offset --corner tt --samples 30 -j 2
   signoff sim signoff/steady_boost.toml switch_p_powerup --corner tt,slow_cold --samples 30 -j 1

The sampler figures come from its drawn cell with the low-vt latch of 2 by 0.5 um devices (mean ± 3 sigma from -6.63 to 10.68 mV). On the schematic, with the standard latch, the same bench gave -0.47 ± 2.42 mV with a worst sample of 5.7 mV, and the drawn cell with the standard latch 17 mV worst, which the note on the slow sampler latch in doc/failures/ describes.

τN spread
---------

The ramp and threshold sources of the timer are 8 um by 4 um, each its own instance, and the comparator pair is 16 um by 2 um.
With 2 um by 2 um sources and an 8 um by 1 um pair the same bench gave 13.58 ± 0.95 us, from 11.49 to 16.31 us, with 4 of 30 samples outside the window.
The nominal pulse_n bench gives 13.71 us at tt, so the mismatch mean lies 0.16 us above it.

A copy of the bench that also sampled the ramp and vref on the same 30 seeds (schematic, tt) split the spread as follows.

.. list-table::
   :header-rows: 1

   * - Part of τN
     - Mean (us)
     - Sigma (us)
   * - vref over the ramp slope
     - 18.76
     - 0.38
   * - Head start over the ramp slope
     - 5.91
     - 0.66
   * - Comparator lag and offset
     - 1.02
     - 0.36

The sources now match each other to about 2%, but the ramp slope itself spreads by 12% (one sigma) with the unit current, which the bias and its pbias diode set for every mirror alike.
The threshold follows that current, while the head start is a fixed charge, so its share of τN spreads with the current.
The two parts are partly correlated, which leaves 0.61 us in all.
Larger devices in the timer cannot reduce this part, which needs a better matched bias core or a head start drawn from the unit current.
The lowest sample lies 0.08 us inside the window.

Timing-core yield
-----------------

core_yield holds the timing core to its yield row at slow_cold (ss, 1.25 V, -20 C, resistors and capacitors high) over seeds 1 to 40.
A sample is good when the one-shot rises with every one of its 16 codes and the sampler reads late with sw 15 mV below storage and early 15 mV above, with its bits in order over the cycles between.
The bias and the one-shot come from their schematics and the sampler from its drawn cell, extracted.

.. list-table::
   :header-rows: 1

   * - Part
     - Sequence
     - Figures
   * - Bias
     - operating point with the control rail up, supply current metered
     - ``bias_na``, the average supply current
   * - One-shot
     - a trigger every 1.8 us from 0.5 us, 1.55 us long, the code one step higher 100 ns after each trigger falls
     - ``tau_code0`` to ``tau_code15``, ``min_step_ns``, ``monotonic``
   * - Sampler
     - seven cycles of 2.5 us from 0 us, reset for 0.48 us, sw stepped 1 ns before the reset ends by -15 to +15 mV in 5 mV steps and back 1.5 us later, bit read 2.3 us into each cycle
     - ``offset_mv``, the middle of the step at which the bit turns, ``offset_ok`` and ``good``

The start-up from a cold rail has its own bench (bias_startup), so the run starts from the operating point.
A sample whose bias is not in its working state prints an error and fails, which needs an average supply current above 10 nA and ready high throughout.
The current decides, because ready stays high from the operating point even with the core off.
Seed 1 started in the off state (``.ic`` of 0 V on nbias and 1.25 V on pbias) drew 28 pA, kept ready at 1.24 V, and failed.
Over the 40 samples below the core drew 35.2 to 52.5 nA.
The run begins inside the first sampler reset, so the operating point holds both attenuators at vcm, as every reset leaves them.
The one-shot and the sampler share only the bias, so the two sequences run side by side and the run ends at 29.1 us.
The step is capped at 20 ns with the default truncation tolerance, because the row needs only the order of the widths.
The same bench with trtol 1 gave every width of the 40 samples up to 0.31% longer, every smallest step within 0.54 ns, the same offsets and 40 good samples, for 1.7 times the time points (12136 against 6962 at seed 1).

.. list-table:: ``signoff sim signoff/steady_boost.toml core_yield --corner slow_cold --samples 40``, sampler extracted, every other block from its schematic
   :header-rows: 1

   * - Figure
     - Present bench
     - Earlier bench
   * - Good samples
     - 40
     - 40
   * - Monotonic over 16 codes
     - 40
     - 40
   * - Smallest step between codes (ns)
     - 8.16 to 28.81
     - 8.11 to 29.08
   * - Code 0 and code 15 (ns)
     - 99.0 to 180.1 and 733.8 to 1454.6
     - 99.4 to 179.7 and 733.9 to 1461.5
   * - Sampler offset (mV)
     - -12.5 to 7.5, in 5 mV steps
     - -7.5 to 7.5, in 3 mV steps
   * - Processor time of the run on a shared machine
     - 840 s, two samples at a time
     - 2502 s, one sample at a time

The earlier bench ramped the control rail over 10 us from 0 V, waited 40 us for the bias, ran 11 sampler cycles in 3 mV steps from 40 us and the one-shot from 56 us, ended at 85 us and set trtol 1.
Its start-up took a tenth of its time points (seed 1), and its sampler went on through seven more reset cycles after the last judged one.
Alone on one core (``/usr/bin/time`` of two samples, ``-j 1``) a sample takes 24.7 s against 75.0 s, and seed 1 run as a plain deck 26.6 s against 73.9 s.

Every width of the present bench lies within -0.74% and +0.34% of the earlier one, sample by sample, and every smallest step within -1.36 and +0.47 ns.
With trtol 1 in both, the widths lie within -0.66% and +0.58%, and the smallest steps within -1.01 and +0.46 ns, because nbias still settled from the start-up in the earlier bench, as One-shot timing, section Yield bench, describes.

The offsets of the two benches agree within their steps in 31 of the 40 samples and meet at a common step edge in 6 more.
In the other 3 (seeds 10, 31 and 32) the present bench reads lower, by 1 to 3 mV beyond the steps.
The cause is the common level.
In the earlier bench the first reset met attenuators that the ramp had left at 0.63 V, which drew vcm down from 0.966 V to 0.825 V, and vcm then recovered by about 5 mV a cycle, to 0.889 V at the last one (seed 1, the earlier deck with vcm and the attenuators saved).
The present bench runs every cycle at the settled vcm (0.968 V at seed 1), as the converter's resets meet it 200 us apart.
Started with vcm at 0.83 V, the present bench gave -7.5 mV at seed 31 and -2.5 mV at seed 10, in the ranges of the earlier bench, against -12.5 and -7.5 mV at the settled vcm.
Seed 31, whose offset lies between -15 and -10 mV, is then the closest to the limit.
The sampler_offset bench, at tt, takes vcm from a 0.8 V source, so this dependence on the common level is not in its figures.
