Crossings of the ranges
=======================

The three sign-off corners tie the process to one end of the supply and temperature ranges and to one end of the passives.
Each block's shortest bench is also run at four crossings that the specification's ranges allow, outside CI:

- ss_cold: ss transistors, 1.25 V, -20 C, typical resistors and capacitors.
- ff_hot_low: ff transistors, 1.25 V, 85 C, typical resistors and capacitors.
- ff_passives_high: ff transistors with high resistors and capacitors, at 1.5 V and 85 C. This is the harder case for these passives, because the bias current is at its smallest while transistor leakage is at its largest.
- ss_passives_low: ss transistors with low resistors and capacitors, at 1.25 V and -20 C. This is the harder case for these passives, because the bias current is at its largest while the mirrors and switches have the least headroom.

The corners are defined in the crossings configuration, which includes the sign-off configuration so that the benches and rows are the same, and ``make crossings`` runs every bench at every crossing into build/crossings.
The results below come from the following command, run at revision 842af8c, which is the make target's command on three cores, with deadtime and sampler extracted from their channel-router drawings and every other block from its schematic. That revision precedes the arm latch of pulse_n (06ccc10), the one-shot on R·C and the hand-track drawing, and the crossings have not been rerun since, so the figures describe those earlier circuits:

.. code-block:: sh

   signoff sim crossings/crossings.toml bias_startup pulse_n oneshot deadtime switch_n switch_p sampler search \
       --corner ss_cold,ff_hot_low,ff_passives_high,ss_passives_low --samples 0 -j 3 --out build/crossings

Results
-------

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Limit
     - ss_cold
     - ff_hot_low
     - ff_passives_high
     - ss_passives_low
   * - bias
     - start-up (us)
     - at most 100
     - 23.42
     - 22.56
     - 23.05
     - 20.54
   * - bias
     - bias current (nA)
     -
     - 18.82
     - 21.11
     - 18.96
     - 22.23
   * - pulse_n
     - τN (us)
     - 12.33 to 15.07
     - 12.44
     - 15.41 (missed)
     - 16.77 (missed)
     - 11.03 (missed)
   * - pulse_n
     - damp low before qn rises
     - 1
     - 1
     - 1
     - 1
     - 1
   * - oneshot
     - monotonic over 16 codes
     - 1
     - 1
     - 1
     - 1
     - 1
   * - oneshot
     - codes 0, 8 and 15 (ns)
     -
     - 112.6, 462.6, 872.9
     - 96.6, 441.1, 886.7
     - 114.8, 554.6, 1132.1
     - 95.3, 391.4, 741.5
   * - oneshot
     - leakage (nW)
     -
     - 0.09
     - 113.4
     - 215.1
     - 0.09
   * - deadtime
     - taps sel 0 and sel 7 (ns)
     -
     - 4.53, 24.97
     - 1.65, 14.90
     - 0.99, 10.15
     - 4.53, 24.97
   * - deadtime
     - leakage (nW)
     -
     - 0.08
     - 351.2
     - 700.4
     - 0.08
   * - switch_n
     - damper settling (ns)
     - at most 1000
     - 258.6
     - 147.1
     - 196.2
     - 258.6
   * - switch_n
     - on-resistance (ohm)
     -
     - 0.287
     - 0.345
     - 0.265
     - 0.287
   * - switch_p
     - pMOS gate during power-up (V)
     -
     - 1.80
     - 1.80
     - 1.80
     - 1.80
   * - switch_p
     - on-resistance (ohm)
     -
     - 2.70
     - 4.89
     - 4.89
     - 2.70
   * - sampler
     - bit with sw 5 mV above and below storage
     - 1 and 0
     - 1 and 0
     - 1 and 0
     - 1 and 0
     - 1 and 0
   * - sampler
     - strobe delay (ns)
     -
     - 22.27
     - 8.81
     - 5.06
     - 22.27
   * - search
     - missed checkpoints
     - 0
     - 0
     - 0
     - 0
     - 0
   * - search
     - idle power (nW)
     -
     - 61.96
     - 71.21
     - 107.92
     - 61.96

Note that deadtime, switch_n, switch_p and the search logic contain no kit resistor or capacitor, so they give the same figures at ss_cold and ss_passives_low.

Every block was rerun at the four crossings at 842af8c on the circuits of that revision: the matched pulse_n, the one-shot that ended its ramp at an inverter's trip, the drawn deadtime and sampler (low-vt latch), and the bias start-up bench with the blocks' gate load lumped into two transistors, which explains the longer start-up than in earlier runs.
The one-shot figures at ff_passives_high come from the oneshot bench with its trigger held 1.5 us, because code 15 there (1132 ns) outlasted the earlier 1.1 us trigger.

Every block works at every crossing, and every row is met except τN, which misses its window at three crossings.
The ramp time follows the product of the high-resistance poly and the gate oxide of the timer capacitor, and the head start subtracts a fixed charge whose worth in time grows as the unit current falls.
At the sign-off corners the resistor and the oxide move in opposite directions, because slow transistors meet high passives and fast transistors low ones.
At ff_passives_high and ss_passives_low they move together, by about 18% in each direction, and the head start cannot take that up.
At ff_hot_low the passives are typical, but the thinner oxide lengthens the ramp while the head start is at its shortest, hot and at 1.25 V.
The 8 um by 4 um sources carry 0.83 of a unit at ss and 0.94 at ff against exactly one for the 2 um by 2 um unit, which moves the head start by a few percent more with the process and costs 0.2 to 0.5 us at each crossing.
A larger head start would shorten ff_passives_high most, because its high resistor gives the smallest unit current, but slow_cold has the same resistor and would fall below 12.33 us first, and ss_passives_low needs a longer τN, not a shorter one.
The window can therefore only be held at the crossings by a trim of the bias current or an on-time taken from the clock.

Worst crossing for the converter
--------------------------------

ff_passives_high was chosen as the worst crossing for the converter as a whole from the block figures below, and the converter was then run there once.
Its τN of 16.25 us lowers the input resistance from 212 ohm to about 150 ohm, which leaves about 3% of the available power in the source.
The dead-time taps are at their shortest (1.1 to 10.9 ns against 2.0 to 16.0 ns at tt), while the rise of sw that they must cover is set by the inductor current and the node capacitance and barely moves, so the pMOS turns on early and discharges storage into sw.
The leakage of the one-shot, the dead-time delay and the search logic adds up to about 1.0 uW (the dead-time delay sized for its drawn cell leaks twice what its first schematic did), against 17 uW from the source, and the pMOS on-resistance is 4.9 ohm against 2.6 ohm at tt.
ss_passives_low loses more to the source match (τN of 11.3 us gives about 310 ohm, which leaves about 4% in the source), but its leakage is negligible and its late dead-time taps cost only body-diode conduction in ngspice.

The converter run at ff_passives_high (``signoff sim crossings/crossings.toml converter --corner ff_passives_high`` at revision d61fe2f, 12 cycles, deadtime and sampler extracted, before the arm latch of pulse_n and the one-shot on R·C) did not settle.
Its τN of 16.77 us held the input at 49.0 mV, outside the 54 to 66 mV in which the efficiency is judged, so the window is void.
The code walked 8, 9, 8, 9, 8, 7, 6, 5, 4, 3, 4, 3, one step a cycle, while the input capacitor discharged towards its new level, and the source still gave 96.6% of its available power.
The pMOS turned on up to 0.46 ns before sw reached storage, 794 mV below it, and the controller drew 0.62 uW.
An earlier run on the circuits before the matched pulse_n, with a 14-cycle bench, had jumped from code 8 to 5 where nMOS turn-off lay outside the time-step guard.
