First nMOS pulse started by ready on the slow ramp
==================================================

On the 1 ms ramp the storage lost 8.49 mV at tt and 5.30 mV at fast_hot, against 0.10 mV at slow_cold.
pulse_n enabled its pulse from clk and ready together, so a ready that rose while clk was high started a pulse at once instead of at the next clock edge.
At tt ready rose at 677.5 us, inside the clock's high phase from 650 us, with the control rail at 0.91 V.
That pulse lasted 12.4 us, and the one-shot at this rail gave 789 ns at code 8 against 447 ns at the 850 us cycle and 503 ns at full rail.
The pMOS stayed on past zero current, the inductor current reversed to -5.13 mA, and storage fell to 1.7915 V.
At fast_hot ready rose at 513.6 us, also inside a high phase (450 to 550 us), and at slow_cold at 828.9 us, inside a low phase, where the first pulse waited for the 850 us edge and lost almost nothing.
Every later cycle, and every cycle of the 10 us ramp, started on a clock edge.
The figures come from power_up_slow at tt with qn_late, qp, ready, the codes and the pMOS gate saved (schematic, deadtime and sampler extracted).

Fix
---

pulse_n now holds an armed state, which follows ready while clk is low, holds while clk is high, and falls at once when ready falls.
armed takes the place of ready in the enable gate and in the damp gate, so only a rising clock edge that follows ready starts a pulse, and the damper stays on through a high phase in which ready rises.
The latch is a static gate with its output fed back (armed is ready and either clk low or armed), so it has no keeper to overpower, and with ready low its only state is armed low from the start of the ramp.
It takes clk through its own minimum inverter, so the clock buffer that starts qn keeps its load.
qn_late still takes ready directly, as the hold of its delay chain during power-up.

Runs
----

The figures below come from ``signoff sim signoff/steady_boost.toml power_up_slow --corner tt,slow_cold,fast_hot`` before and after the armed state, with pulse_n from its schematic and deadtime and sampler extracted.

.. list-table:: power_up_slow, before and after the armed state
   :header-rows: 1

   * - Corner
     - ready (us)
     - First pulse (us)
     - Storage lost (mV)
     - Largest inductor current (mA)
     - Most negative inductor current (mA)
   * - tt, before
     - 677.6
     - 677.6
     - 8.49
     - 9.34
     - -5.13
   * - tt, after
     - 677.5
     - 850
     - 0.314
     - 9.88
     - -1.00
   * - slow_cold, before
     - 828.9
     - 850
     - 0.103
     - 9.74
     - -0.86
   * - slow_cold, after
     - 828.8
     - 850
     - 0.257
     - 9.74
     - -2.78
   * - fast_hot, before
     - 513.6
     - 513.6
     - 5.30
     - 8.69
     - -3.84
   * - fast_hot, after
     - 513.6
     - 650
     - 1.019
     - 9.04
     - -0.94

A copy of the bench with qn_late, armed and the codes saved showed armed rising at the falling clock edge after ready (750 us at tt, 550 us at fast_hot) and the first qn_late pulse at the next rising edge, on a control rail of 1.15 V at tt and 0.98 V at fast_hot.
That first pulse lasted 12.9 us and 12.6 us, and its current reversed by less than 1 mA, like every later cycle.
The largest current now comes from the first cycle on the full rail (1050 us) at tt and fast_hot, because the input capacitor charges towards the open source for one more clock period before the first cycle.
At slow_cold ready rises while clk is low and the first pulse starts at 850 us as before, but the bench gave 0.257 mV and -2.78 mA after the change against 0.103 mV and -0.86 mA before.
The saved copy of the same netlist at slow_cold gave 0.098 mV and -0.85 mA, with the first cycle at 850 us (code 8, qp 571 ns) and the second at 1050 us (code 7, qp 518 ns).
The difference between the two runs of one netlist is not traced yet.

A copy of the pulse_n block bench with the clock high from t = 0, so that the 10 us ramp and ready both lie inside one high phase, gave no qn pulse before the rising edge at 200 us at any corner.
qn stayed at most at 0.38, 0.51 and 0.23 V at tt, slow_cold and fast_hot, the level that it reaches before ready with clk low, and the damper stayed on throughout.
The same copy with the clock edge at 60 us gave a delay from clk to qn at the third edge of 2.0, 4.2 and 0.9 ns before and after the change, within its 100 ps resolution.

.. list-table:: pulse_n block bench, ``signoff sim signoff/steady_boost.toml pulse_n --corner tt,slow_cold,fast_hot``, schematic
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - τN before, after (us)
     - 13.708, 13.708
     - 13.444, 13.444
     - 13.170, 13.170
   * - First pulse after ready, before and after (us)
     - 13.713, 13.713
     - 13.453, 13.453
     - 13.171, 13.171
   * - damp ahead of qn, before and after (ns)
     - 1.40, 1.41
     - 3.09, 3.09
     - 0.74, 0.75
   * - pulse_n power on vctl, before and after (nW)
     - 43.6, 42.6
     - 34.7, 35.2
     - 59.5, 56.7

The arm latch is placed last in pulse_n, so the mismatch draws of every other device stay as they were.
``signoff sim signoff/steady_boost.toml pulse_n_mismatch --samples 30 --corner tt`` gave 13.87 ± 0.61 us, 12.41 to 14.92 us, before and after, each sample within 0.5 ns of its value before (schematic).
With the latch placed ahead of the enable gate, the same seeds drew other values and gave 13.62 ± 0.53 us, 12.43 to 14.47 us.
The converter at tt, slow_cold and fast_hot (``signoff sim signoff/steady_boost.toml converter``) repeated its efficiency, settling, codes and controller power, because ready is high long before its first clock edge.
