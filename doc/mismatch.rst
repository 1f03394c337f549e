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
     - 32 s
   * - switch_p_powerup
     - switch_p with storage at 1.8 V, vctl ramped from 0 V over 10 us and then over 1 ms on the same sample, sampler as the load on gate_up
     - ``gate_min_v``, and ``lsb_peak_uv`` beside it
     - 5 s

The sampler offset is the step of sw against storage at which the bit turns from late to early.
The bench first steps sw by 2 mV a cycle from -16 mV to +16 mV, then sweeps again in 0.2 mV steps from 2 mV below to 1.2 mV above the transition, on the same sample, so the offset is resolved to 0.1 mV.
The coarse sweep takes time steps of up to 2 ns and the fine sweep of up to 0.5 ns, because the coarse sweep only places the fine one.
Qp is 150 ns long, near the shortest one-shot code, so the 300 ns cycles keep each sample short.
A sample whose bits are not ordered, or whose fine sweep misses the coarse transition, prints an error and fails.
An offset beyond the coarse sweep is printed as its bound (16.5 mV), which fails the row.

The power-on state of switch_p is judged on the pMOS gate, which must stay within 0.1 V of storage over both ramps.
The level shifter node that the power-on hold keeps low (``lsb``) is printed beside it, because the gate does not move at all and only ``lsb`` shows what the mismatch does.
In the sampler bench vcm comes from a 0.8 V source through 100 kohm, as in the sampler block bench, because an error of vcm is common to both attenuators.

Results
-------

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

The figures come from the CI run on a clean clone under ``taskset -c 0,1`` (``bash .ci/run``), whose circuits are those of this revision, and the times a sample from the same run, two at a time. The same benches run alone with:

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
