First nMOS pulse started by ready on the slow ramp
==================================================

On the 1 ms ramp the storage lost 8.49 mV at tt and 5.30 mV at fast_hot, against 0.10 mV at slow_cold.
pulse_n enables its pulse from clk and ready together, so a ready that rises while clk is high starts a pulse at once instead of at the next clock edge.
At tt ready rose at 677.5 us, inside the clock's high phase from 650 us, with the control rail at 0.91 V.
That pulse lasted 12.4 us, and the one-shot at this rail gave 789 ns at code 8 against 447 ns at the 850 us cycle and 503 ns at full rail.
The pMOS stayed on past zero current, the inductor current reversed to -5.13 mA, and storage fell to 1.7915 V.
At fast_hot ready rose at 513.6 us, also inside a high phase (450 to 550 us), and at slow_cold at 828.9 us, inside a low phase, where the first pulse waited for the 850 us edge and lost almost nothing.
Every later cycle, and every cycle of the 10 us ramp, started on a clock edge.
The figures come from power_up_slow at tt with qn_late, qp, ready, the codes and the pMOS gate saved (schematic, deadtime and sampler extracted).

The fix is to let only a rising clock edge that follows ready start a pulse, for example with a flop in pulse_n that ready releases and clk sets, or to hold ready low until the control rail is within its range.
The circuits do not have it yet, so on the slow ramp the storage figure at tt and fast_hot comes from a cycle run on a control rail below its range.
