One-shot timing
===============

The one-shot sets the pMOS on-time. A trigger starts sixteen copies of the unit current into the ramp node and the selected bank of MOS timing capacitors, and a comparator ends the pulse where the ramp crosses a threshold made by the unit current in a res_high_po resistor. A width is then the resistor times the gate capacitance, and it no longer follows the bias current or a device threshold.

The threshold is pulse_n's own. pulse_n's vref (four units into 0.8 of the bias resistor) is live while qn is high and collapses after qn falls, so a switch opened by qn itself keeps it on a 0.5 pF hold inside pulse_n, and the one-shot reads that hold through its threshold port. pulse_n is not drawn, so the resistor stays out of the drawn core. The switch opens ahead of qnb cutting vref's sources, and a dummy on qnb takes back most of its channel charge. The held value moves up by about 0.8 mV (0.4%) at qn's fall and drifts by about 0.01 mV/us at tt (oneshot_table, schematic).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - trig
     - input
     - rising edge starts a pulse, low re-arms
   * - ready, block
     - input
     - a pulse starts only with ready high and block low when trig rises
   * - code0 to code3
     - input
     - code of the pulse width
   * - nbias
     - input
     - not used by this one-shot
   * - pbias
     - input
     - gate of the unit-current copies
   * - threshold
     - input
     - held threshold from pulse_n
   * - qp
     - output
     - high for the pulse
   * - vctl, vss
     - supply
     -

Normal operation
----------------

A pulse starts when trig rises with ready high and block low. The ramp sources are sixteen 8 by 4 um pMOS copies of the unit current, each its own instance, with their drains joined on src. Their gates sit on pgate, which follows pbias through a switch except while the ramp runs, when it holds on a 0.45 pF capacitor. The sources' own steps at the start of a pulse therefore land on pgate and not on the shared pbias. A first version held pgate for as long as trig was high, which in the converter is most of the cycle, and pgate drifted far enough to pull the bias off at the next clock edge (design failure notes). As the ramp ends, the switch closes onto pbias and kicks it by about 19 mV for about 0.5 us, which is why a pulse 1.5 us after another is longer (one_shot_recovery in signoff/pending). A 36 um dummy on run returns most of the overlap charge of src.

When run rises, src (at vctl at rest) is connected to the ramp while the ramp reset still holds it at vss. A long-channel delay, squared by two inverters, releases the reset some tens of ns later, so the charge on src has gone to vss and the ramp starts from 0 V. The comparator is a pMOS pair with current-mirror loads whose tail is switched on by run. A trickle from pbias holds the tail node near its working level between pulses. The comparator output sets a latch that turns run off, which stops the sources and the tail and resets the ramp. The latch is cleared when trig falls. It is also set when trig rises with ready low or block high, so a later rise of ready or fall of block does not start a pulse.

Codes 2 to 14 add one 20 ns unit a step through four binary groups of unit capacitors (1.5 to 1.58 um square after the resizing on the extracted cell, doc/timing_core_layout.rst). Code 0 is the base capacitance and the fixed delays, and codes 1, 2 and 15 switch in capacitors of their own. Every deselected unit is held at vss, where the ramp rests.

Code table
----------

The figures come from ``signoff sim signoff/steady_boost.toml oneshot_table --corner C`` on the schematic, before the one-shot was drawn, resized on its extracted cell and given its present gate hold, and while the bench still loaded qp with a whole switch_p instance. The bench now loads qp with switch_p's input inverter and level shifter and the sampler's qp inverter, and the figures of the drawn cell are in the timing core layout note and the README. The bench runs on the bias block and pulse_n, which holds its threshold after one clock edge. It triggers every 1.8 us from 18 us, one code higher each time.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Held threshold (mV)
     - 211.1
     - 170.5
     - 265.0
   * - Code 0 (ns)
     - 116.2
     - 155.1
     - 97.1
   * - Codes 2 to 14 (ns)
     - 361.1 to 606.8
     - 411.1 to 656.7
     - 328.3 to 546.3
   * - Code 8 (ns)
     - 484.2
     - 534.4
     - 437.0
   * - Code 15 (ns)
     - 786.5
     - 837.8
     - 712.4
   * - Middle steps (ns)
     - 20.36 to 20.65
     - 20.26 to 20.81
     - 17.91 to 18.71
   * - Coverage margin (ns)
     - 65.9
     - 15.9
     - 25.3
   * - Comparator lag at code 8 (ns)
     - 10.1
     - 34.9
     - 4.3
   * - Energy of a pulse, mean of the 16 codes (pJ)
     - 4.42
     - 1.89
     - 10.10

Code 8 reads 10.4% long at slow_cold and 9.7% short at fast_hot against tt. The one-shot draws 12.4 nW at rest at tt (timing_idle deck, run with the dead-time schematic), so with a pulse of 4.42 pJ it takes about 35 nW at 5 kHz. At rest it draws 24.6 nW at slow_cold and 254 nW at fast_hot (oneshot_table, before the first trigger), mostly leakage of the sixteen sources and the timing capacitors.

The coverage margin is the smaller of 427 ns less code 2 and code 14 less 521 ns, the fine range against the τP of the 54 to 66 mV window. The comparator lag runs from the ramp crossing the threshold to qp falling through vctl/2. It meets the 5 ns aim only at fast_hot and is not cancelled, and at slow_cold it adds about 5% to every code.

Recovery
--------

The oneshot_recovery bench runs codes 0, 8 and 15, each with its own bias and pulse_n. pulse_n fires at 0.5 us and 200.5 us, and the one-shot is triggered at 16 us, 17.5 us and 217.5 us. The first run bounds the time points to 1 ns over the first two pulses with a breakpoint source and stops at 19 us, and the second runs to 219 us with a 20 ns maximum step. ``width_shift_pct`` is, for each code, the spread of its five widths as a share of the shortest, and the largest of the three codes.

The table comes from ``signoff sim signoff/steady_boost.toml oneshot_recovery --corner C`` on the schematic. The row one_shot_recovery allows at most 0.5%.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Code 0, first pulse at the 1 ns step and spread of five (ns)
     - 116.01, 0.37
     - 154.74, 0.81
     - 96.98, 0.19
   * - Code 8, first pulse at the 1 ns step and spread of five (ns)
     - 482.40, 2.00
     - 539.35, 3.28
     - 447.08, 1.07
   * - Code 15, first pulse at the 1 ns step and spread of five (ns)
     - 783.14, 3.34
     - 851.39, 5.30
     - 735.70, 1.77
   * - ``width_shift_pct``
     - 0.43
     - 0.62
     - 0.24

The 1 ns and 20 ns runs agree within 0.1 ns, so the spread is not a matter of the time step. Every code reads longest on its third pulse and shortest on its first, 2 to 3.5 us after qn has fallen, which points to pbias still settling after pulse_n's turn-off. The row is missed at slow_cold. Each corner took about 9 to 12 minutes, two at a time.

Yield bench
-----------

core_yield starts from the operating point with the rail up, fires pulse_n at 0.5 us and triggers the one-shot every 1.2 us from 18 us, with trig high for 1 us. The sampler's sequence runs beside pulse_n's on-time, sharing only the bias. Every sample prints ``coverage``, 1 when code 2 is at most 427 ns and code 14 at least 521 ns, and ``code8_ns``. A sample whose qn has not fallen before the first trigger, or whose pulse is missing or cut by the trigger, prints an error and no figure.

The run ``signoff sim signoff/steady_boost.toml core_yield --corner slow_cold --samples 40 -j 2`` (one-shot, pulse_n and bias from their schematics, sampler extracted) gave the results below. Its samples took about 125 s each, two at a time on a shared 8-core machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result over 40 samples
   * - Good samples (monotonic one-shot and sampler offset)
     - 40
   * - Fine range held (coverage)
     - 37
   * - Code 8 (ns)
     - 463.6 to 584.0, mean 522.4, σ 29.4 (5.6%)
   * - Code 2 and code 14 (ns)
     - 353.9 to 434.3 and 580.1 to 733.3
   * - Smallest step between codes (ns)
     - 0.9
   * - Sampler offset (mV)
     - -2.5 to 12.5

The three samples that miss the fine range have code 2 at 428.6, 431.6 and 434.3 ns. σ of code 8 is nearly twice the 3% that the window needs at slow_cold. Where that spread comes from has not been broken down.
