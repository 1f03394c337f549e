One-shot timing
===============

The one-shot sets the pMOS on-time. The ramp node is precharged to vctl while trig is low, and a trigger starts a 25-unit sink on the shared nbias, which discharges the ramp and the selected bank of MOS timing capacitors. The pulse ends when the ramp falls about a pMOS threshold below vctl. Codes 2 to 14 add one 20 ns unit a step, and codes 0, 1 and 15 use capacitors of their own.

The sink's drain jumps with the ramp when the pulse starts and again when the ramp collapses at expiry, and its overlap capacitance couples both steps into nbias. A dummy of 20 um overlap driven from the inverse of qp moves at those two instants and returns most of that charge at once, so nbias has settled again when the next trigger comes. Every deselected timing unit is held at vss by a small nMOS, because a floating unit is discharged by the leakage of its open switch while the ramp rests at 0 V and would load the next ramp by an amount that depends on the time since the last pulse.

Code table
----------

Every figure below comes from the oneshot bench on the schematic, now run with ``signoff sim crossings/crossings.toml oneshot --corner C``. The bench times all 16 codes side by side, each with its own bias and its real next stages.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Code 0 (ns)
     - 110.5
     - 128.8
     - 86.5
   * - Code 1 (ns)
     - 220.7
     - 247.9
     - 183.7
   * - Codes 2 to 14 (ns)
     - 361.8 to 602.4
     - 400.4 to 657.3
     - 308.8 to 525.3
   * - Code 15 (ns)
     - 952.4
     - 995.8
     - 850.6
   * - Step from code 7 to code 8 (ns)
     - 20.05
     - 21.40
     - 18.02
   * - Monotonic over 16 codes
     - 1
     - 1
     - 1
   * - Energy of a code 8 pulse (pJ)
     - 0.68
     - 0.55
     - 0.94
   * - Leakage (nW)
     - 0.94
     - 0.09
     - 215

These figures come from the CI run on a clean clone at 3ca9e05 (schematic one-shot), with gear integration and the trigger held 1.5 us. The one-shot schematic has not changed since.
CI no longer runs this bench, which took about 6 minutes a corner. The row one_shot_monotonic is judged on the oneshot_table bench, which steps one one-shot through the 16 codes in one transient from a bench-side bias of 20 nA at tt. In the CI run at 65571ec it gave 110.7, 481.2 and 949.4 ns for codes 0, 8 and 15 at tt, with middle steps of 19.9 to 20.2 ns, and a monotonic table at slow_cold and fast_hot, where its fixed bias current makes the pulses shorter and longer than the real bias does (code 8 at 435.8 and 519.6 ns).
Before the dummy was retimed and the holds were added, the same bench at tt gave 110.1, 220.0, 360.6 to 601.0 and 950.7 ns, a middle step of 20.02 ns, 0.72 pJ and 0.92 nW.
The unit capacitors are 1.36 um square, against 1.375 um before, to keep the 20 ns step with the added hold loads.

Recovery
--------

The oneshot_recovery bench triggers codes 0, 8 and 15 three times: from the operating point, 1.5 us after the first trigger, and 200 us after the second. It runs once with a 1 ns maximum step over the first two pulses and once with a 20 ns maximum step over all three. Its figure (``width_shift_pct``) is, for each code, the spread of the five widths as a share of the shortest, and the largest of the three codes. The one_shot_recovery row allows at most 0.5%.

The table comes from ``signoff sim signoff/steady_boost.toml oneshot_recovery --corner C`` on the schematic, and the CI runs at 3ca9e05 and later gave the same width_shift_pct (0.200, 0.198 and 0.230%).
Both runs use gear integration with reltol 1e-4 and trtol 1. With the default trtol of 7 the 20 ns step shortened code 0 by 0.3%, and the bench gave 0.47% at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Code 0, first pulse at the 1 ns step and spread of five (ns)
     - 111.34, 0.22
     - 130.07, 0.26
     - 87.02, 0.06
   * - Code 8, first pulse at the 1 ns step and spread of five (ns)
     - 483.34, 0.51
     - 530.57, 0.54
     - 417.71, 0.45
   * - Code 15, first pulse at the 1 ns step and spread of five (ns)
     - 953.28, 1.33
     - 996.81, 0.65
     - 851.36, 1.96
   * - ``width_shift_pct``
     - 0.20
     - 0.20
     - 0.23

The largest term at fast_hot is the code 15 pulse that follows another code 15 pulse by 1.5 us, which reads 0.2% long.

The same bench gave 4.12% at tt with the dummy driven from enb, and 1.55% at fast_hot with the dummy driven from qpb but the deselected units floating.

Yield bench
-----------

core_yield triggers the one-shot every 1.8 us from 0.5 us after an operating point with the control rail up, and caps the step at 20 ns. Trig stays high for 1.55 us, which covers the longest code 15 pulse of the mismatch samples (1.46 us). The present bench and its results are described in Mismatch, section Timing-core yield.

An earlier form of the bench triggered the one-shot from 56 us, after the tail of the bias start-up, with trtol 1 as in the recovery bench, and ended at 85 us. The run ``signoff sim signoff/steady_boost.toml core_yield --corner slow_cold --samples 40 -j 2`` of that form (every block from its schematic, on the revision before the sampler was drawn into core_yield) gave the results below. In the CI runs at 3ca9e05 and later, with the drawn sampler extracted, core_yield again gave 40 of 40 good, at about 80 s a sample. Its samples took 63 to 104 s each, two at a time on a shared 8-core machine, where the earlier bench with triggers 10 us apart and a 5 ns step took about 2.7 min.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result over 40 samples
   * - Good samples
     - 40
   * - Monotonic over 16 codes
     - 40
   * - Smallest step between codes (ns)
     - 8.1
   * - Code 0 and code 15 (ns)
     - 99.4 to 179.7 and 734.0 to 1461.5
   * - Sampler offset (mV)
     - -7.5 to 4.5
   * - Wall time of the run
     - 27.3 min

The earlier deck, run on this one-shot at slow_cold for samples 1 and 2 (schematic), gave the same sampler offsets (-1.5 and 1.5 mV) and codes 8 and 15 within 0.6%. Its code 0 read 1.7% and 3.0% shorter, because it fired at 40 us while nbias still settled after the start-up, and its smallest steps read 0.9 and 0.5 ns smaller (17.7 and 26.2 ns against 18.6 and 26.6 ns). That slow settling lengthens the pulses in the order in which the codes rise, so the smallest step of a sample can read up to about 1 ns large.
