Timing core layout
==================

The dead-time delay and the sampler are drawn by layout/timing_core.py in rows of devices, each row routed in its own met2 channel below it and the rows joined on met3 trunks.
Every pin reaches its track through a met1 stub, which is drawn at minimum width between its contact pad and its via pad.
Extracted, a slow node of the delay line carries about 4 fF of routing, a tap about 10 fF, qnb about 13 fF and a strobe-delay node 3 to 6 fF, against a few femtofarads of gates on the schematic.
The delay devices are therefore sized on the extracted cells, so the schematics alone give shorter delays than the drawn cells: taps of 1.14 to 11.21 ns and a strobe delay of 4.38 ns at tt (`signoff sim signoff/steady_boost.toml deadtime sampler --corner tt -j 2`).
Every configuration that simulates these blocks must take their layouts.

Sizes set on the extracted cells
--------------------------------

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Before
     - Now
   * - deadtime
     - input inverter, pMOS and nMOS
     - 1.68 and 0.84 um
     - 4.2 and 2.1 um
   * - deadtime
     - slow nMOS lengths, stages 1 to 8
     - 2.5, 1.5, 1, 1, 1.2, 1.2, 2, 4 um
     - 0.15, 0.65, 0.3, 0.33, 0.3, 0.42, 1.4, 3.2 um
   * - deadtime
     - fast pMOS, stage 1 and stages 2 to 8
     - 0.84 um
     - 2.52 and 2.1 um
   * - deadtime
     - multiplexer pairs
     - 0.84 um
     - 1.68 um
   * - deadtime
     - gate nMOS stack, output inverter
     - 0.84 um, 1.68 and 0.84 um
     - 2.52 and 1.68 um, 3.36 and 1.68 um
   * - sampler
     - strobe delay, four stages
     - l = 1.5 um
     - l = 0.75 um

Figures
-------

Every figure below comes from the project's block benches deadtime and sampler.
The schematic column is the schematic before the resizing, from `signoff sim CONFIG deadtime sampler --corner tt,slow_cold,fast_hot --schematic -j 1` on that revision.
The extracted column is the drawn cell of this revision, from `signoff sim CONFIG deadtime sampler --corner tt,slow_cold,fast_hot -j 1`.
CONFIG is a configuration of kind analog with the three corners of signoff/deadtime.toml, the two benches, the layouts of deadtime and sampler, and the schematics of bias and oneshot, which the deadtime bench also instantiates.
The aim is every tap within 10% and the strobe delay within 20% of the schematic.

.. list-table:: Dead-time taps, ns
   :header-rows: 1

   * - Select
     - tt schematic
     - tt extracted
     - slow_cold schematic
     - slow_cold extracted
     - fast_hot schematic
     - fast_hot extracted
   * - 0
     - 2.02
     - 2.17 (+7.5%)
     - 3.90
     - 4.56 (+16.8%)
     - 1.12
     - 0.99 (-11.6%)
   * - 1
     - 3.02
     - 3.07 (+1.7%)
     - 5.30
     - 5.95 (+12.3%)
     - 1.86
     - 1.68 (-10.1%)
   * - 2
     - 3.47
     - 3.61 (+4.3%)
     - 6.07
     - 7.13 (+17.4%)
     - 2.14
     - 2.00 (-6.7%)
   * - 3
     - 4.02
     - 4.22 (+4.9%)
     - 6.76
     - 8.16 (+20.8%)
     - 2.52
     - 2.33 (-7.3%)
   * - 4
     - 4.55
     - 4.69 (+3.1%)
     - 7.68
     - 9.04 (+17.7%)
     - 2.90
     - 2.72 (-6.1%)
   * - 5
     - 5.00
     - 5.29 (+5.6%)
     - 8.25
     - 9.98 (+21.0%)
     - 3.25
     - 3.06 (-5.8%)
   * - 6
     - 8.00
     - 8.09 (+1.2%)
     - 12.41
     - 14.09 (+13.5%)
     - 5.35
     - 5.02 (-6.1%)
   * - 7
     - 15.99
     - 15.95 (-0.3%)
     - 23.50
     - 25.00 (+6.4%)
     - 10.91
     - 10.19 (-6.6%)

The taps rise in order at every corner, and the row dead_time_order holds on the extracted cell (`signoff run signoff/deadtime.toml`, SIGNOFF PASS).
The extracted energy of one select-7 cycle is 0.91, 0.78 and 1.23 pJ at tt, slow_cold and fast_hot, against 0.39, 0.31 and 0.55 pJ on the schematic, and the leakage at fast_hot is 700 nW against 354 nW.

.. list-table:: Sampler, ns
   :header-rows: 1

   * - Figure
     - tt schematic
     - tt extracted
     - slow_cold schematic
     - slow_cold extracted
     - fast_hot schematic
     - fast_hot extracted
   * - strobe_delay_ns
     - 10.37
     - 9.53 (-8.1%)
     - 19.77
     - 22.16 (+12.1%)
     - 6.06
     - 5.10 (-15.9%)
   * - done_ns
     - 14.78
     - 48.90
     - 24.76
     - 208.76
     - 9.83
     - 24.77

The sampler reads early = 1 with sw 5 mV above storage and early = 0 with sw 5 mV below at every corner on the extracted cell, so the figures of sampler_plus and sampler_minus hold, and `signoff run signoff/sampler.toml` gives SIGNOFF PASS.

Corner spread
-------------

The extracted taps move with the capacitance corner as well as the process, because most of each node's load is routing.
The ratio of extracted to schematic taps is 1.0 to 1.08 at tt, 1.06 to 1.21 at slow_cold (high capacitance) and 0.88 to 0.94 at fast_hot (low capacitance).
No single set of sizes brings that spread of about 27% inside the 10% window at all three corners, so the slow_cold taps and the two shortest fast_hot taps stay outside it.
Closing them needs less routing on the delay nodes, such as stages whose devices share diffusion and join on li.

The decision time from strobe to done is three to eight times the schematic's on the extracted sampler, from the routing on strobe (22 fF) and on the StrongARM's output nodes with its weak tail.
It ends well inside the 400 ns before the bit is read, but it keeps the strobe on for up to 209 ns at slow_cold.

One-shot
--------

The one-shot is drawn by the same script in two rows.
The upper row holds the enable, output and code decode logic, the sink with its overlap dummy, and the nbias decoupling, whose 15 um fingers each have a tap on both sides to stay within the latch-up distance.
The lower row is the timing bank.
Every binary unit (1.36 um square) is drawn as one slice of its nMOS switch, its hold and the unit, with taps after every third device, and each bit keeps its slices and its pMOS switches together, so that a bit's net grows with its weight.
The code 15 and bit 3 and 2 branches are placed on one side of the ramp drivers and base capacitor, and bits 1 and 0 and the code 2 and code 1 branches on the other.
The ramp takes the track nearest the devices with vss on the next track, because a unit net or a switching net beside the ramp changes the load of every code.
Devices with m above 1 are drawn as separate copies, and the sink, its dummy and the decoupling in fingers of at most 5 um.

The drawn cell is 213 by 30 um (6446 um2).
Extracted, the ramp carries 57 fF of wiring, 40 fF of it to vss, which is about two thirds of the capacitance that sets code 0 on the schematic.
The unit nets carry 4.6, 8.9, 20.7 and 31.1 fF for bits 0 to 3 (`signoff extract layout/oneshot.toml oneshot`, with the configuration then in signoff/).

layout/oneshot.toml checks the drawn cell with the oneshot bench (row one_shot_monotonic) and the oneshot_recovery bench (row one_shot_recovery) at tt, slow_cold and fast_hot.
Its benches take the bias and switch_p schematics, which are not drawn yet.
It is kept out of CI, and the converter and core_yield still simulate the one-shot schematic, until the drawn bank gives the schematic's code table.

Before any resizing, the extracted cell gave a code 0 pulse of 239.2 ns at tt and 316.3 ns at slow_cold, a middle step of 8.09 and 6.76 ns, and other binary steps of 32 to 34 ns (`signoff run` of that configuration with `-j 2`, oneshot bench), against 110.5 ns and 20.05 ns on the schematic at tt (`signoff sim` of it with `--corner tt --schematic`).
Code 15 at tt and codes 13 to 15 at slow_cold end at about 1103 ns, when the bench's trigger falls, so the monotonic figure of 1 there did not show a working code table. The oneshot bench now refuses a pulse that lasts to within 50 ns of the trigger's fall.
The timing capacitors are still to be resized on the extracted cell, and the ramp and unit wiring must shrink before that can hold the step at the corners.
