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

The ratio of extracted to schematic taps is 1.0 to 1.08 at tt, 1.06 to 1.21 at slow_cold and 0.88 to 0.94 at fast_hot.
The extracted wiring capacitance is the same at every corner, because a corner's capacitance setting moves the kit's capacitor models and not the extraction, so this spread does not come from the wiring following the corner. Its cause is not traced.
No single set of sizes brings that spread of about 27% inside the 10% window at all three corners, so the slow_cold taps and the two shortest fast_hot taps stay outside it.
Closing them needs less routing on the delay nodes, such as stages whose devices share diffusion and join on li.

With standard latch devices the decision time from strobe to done was three to eight times the schematic's on the extracted sampler (up to 209 ns at slow_cold), from the routing on strobe (22 fF) and on the StrongARM's output nodes with its weak tail, and both latch halves sat in weak inversion at 1.25 V and cold.
The latch is now built of low-vt devices, and done follows the strobe by 39, 68 and 28 ns at tt, slow_cold and fast_hot on the drawn cell (sampler bench in the final CI run), with the bit and done latch nodes each carrying about 25 fF of hold capacitance.

One-shot
--------

The one-shot is drawn by the same script in two rows.
The upper row holds the enable, output and code decode logic, the sink with its overlap dummy, and the nbias decoupling, whose 15 um fingers each have a tap on both sides to stay within the latch-up distance.
The lower row is the timing bank.

Every timing unit is a slice of its capacitor, its hold and its nMOS switch, and the units are placed in mirrored pairs around one n-well that holds the two pMOS switches of the pair.
Every unit net therefore has the same pins at the same distances, and the units of one bit are adjacent, in the order code 15, bit 3, bit 2, bit 1, bit 0, code 2 and code 1.
The ramp drivers and the base capacitor close the row.
The ramp takes the channel track nearest the devices and the next track is left empty, because a net beside the ramp adds its coupling to every code and a unit net there adds load that leaves when its bit is selected.
The unit nets take the tracks after the empty one.
Switch and hold copies are drawn exactly as the schematic's m, and only the sink, its dummy and the decoupling are split, into fingers of at most 5 um.

The drawn cell is 212 by 32 um (6768 um2 in the signoff figure), and its extracted netlist has about 770 lines.
The extracted wiring of the timing nets is given below (`signoff extract signoff/oneshot.toml oneshot`).
A selected unit adds its own wiring less twice its coupling to the ramp, because that coupling loads the ramp while the unit is held at vss and vanishes once the unit is switched onto it.

.. list-table:: Extracted wiring, fF
   :header-rows: 1

   * - Net
     - Wiring
     - Coupling to ramp
     - Added by one selected unit
   * - ramp
     - 40.8 (16.5 to vss)
     - -
     - -
   * - rb0
     - 3.3
     - 0.7
     - 1.96
   * - rb1
     - 7.0
     - 1.5
     - 2.05
   * - rb2
     - 15.2
     - 3.0
     - 2.28
   * - rb3
     - 29.4
     - 6.2
     - 2.13
   * - rc1, rc2, rc15
     - 3.8, 4.0, 4.5
     - 0.8, 0.8, 0.0
     - -

The drawn cell carries the schematic's sizes, so its wiring makes every pulse longer than the schematic's.
signoff/oneshot.toml judges the drawn cell alone with DRC, LVS, extraction and the row one_shot_monotonic on the oneshot_table bench, which steps one one-shot through the 16 codes in a single transient.
In that bench nbias comes from a diode of the bias unit size fed with 19.14 nA, which makes 20 nA at tt, and qp drives kit copies of the switch_p input and of the sampler's qp inverters.
`signoff run signoff/oneshot.toml` gives SIGNOFF PASS, with the extracted pulses below (oneshot_table, extracted, fixed bias current at every corner, CI runs at 65571ec and b11bc71).

.. list-table:: One-shot pulse of the drawn cell, ns
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Code 0
     - 220.7
     - 240.7
     - 185.1
   * - Code 1
     - 365.3
     - 374.3
     - 330.2
   * - Codes 2 to 14
     - 548.4 to 889.8
     - 543.8 to 864.7
     - 514.4 to 861.6
   * - Steps, codes 2 to 14
     - 27.4 to 31.0
     - 25.8 to 29.3
     - 28.0 to 31.4
   * - Code 15
     - 1341.3
     - 1288.3
     - 1321.2
   * - Monotonic
     - 1
     - 1
     - 1

The same bench on the schematic gives 110.7, 481.2 and 949.4 ns for codes 0, 8 and 15 at tt (`signoff sim signoff/steady_boost.toml oneshot_table --corner tt`), so the drawn pulses are about 50% longer at code 8 and twice as long at code 0.
The converter and core_yield therefore still simulate the one-shot schematic, and signoff/steady_boost.toml gives the one-shot no layout key.

Resizing on the drawn cell
~~~~~~~~~~~~~~~~~~~~~~~~~~

Two resized versions of the drawn one-shot were built and run, and neither is in the tree.
Both carried the sizes found on the extracted cell in the schematic as well, as LVS needs, and the schematic with those sizes alone gives much shorter pulses (code 8 at 291 ns at tt), so neither could be adopted without the converter taking the extracted cell.

.. list-table:: Timing capacitors, w by l in um
   :header-rows: 1

   * - Capacitor
     - Schematic
     - First resizing
     - Second resizing
   * - base (code 0)
     - 3 by 3.06
     - 0.84 by 0.72
     - 0.42 by 0.5
   * - from code 1
     - 3 by 2.93
     - 3 by 2.25
     - 3 by 2.25
   * - from code 2
     - 3 by 4.04
     - 3 by 3.09
     - 3 by 3.09
   * - code 15 only
     - 5 by 7.12
     - 5 by 4.05
     - 5 by 5.25
   * - binary unit
     - 1.36 by 1.36
     - 1.08 by 1.08
     - 1.08 by 1.08

The first resizing kept the bank of mirrored pairs above.
At tt its codes 2 to 14 ran from 362.7 to 610.9 ns, but the steps that switch bit 2 in were 22.93 and 22.61 ns against 20 ns within 10%, because a bit's net ran one track across its units, about (k - 1) pitches plus one slice long for k units, so a lone unit carried less wiring than a unit of bit 3.
Its one_shot_recovery figure was 0.529, 0.449 and 0.718% at tt, slow_cold and fast_hot against 0.5% (oneshot and oneshot_recovery benches with the bias and switch_p schematics, extracted).

The second resizing gave every binary unit a net of its own with its own switch pair and hold, on a short track over its own pins, so every unit net carried 3.30 to 3.34 fF.
It also decoded the ramp kill and the regenerative pull-down in small gates that reach the ramp through one nMOS each, because the series stacks on the ramp left floating nodes that the next ramp shared charge with, and it delayed the precharge until the sink switch had opened, because the early precharge charged sinkd and kicked nbias by 7.6 mV.
The dummy became 18 um, because on the drawn cell the 20 um dummy overshot at expiry.
On its extracted cell every one-shot row held.
Codes 2 to 14 stepped by 19.30 to 20.31 ns at tt and code 0 was 111.2 ns (oneshot_table), the bench with the real bias gave 19.60 to 20.03 ns steps at tt, and one_shot_recovery read 0.272, 0.246 and 0.333%.
With it the converter missed at two corners, though (Drawn one-shot too long for the converter at slow_cold, in the design failure notes).
The drawn pulses spread by +24% at slow_cold and -23% at fast_hot about tt from code 2 upwards (bench with the real bias), against about +11% and -15% for the schematic. The wiring is the same at every corner, while the bias current moves, so the larger the wiring's share of the ramp capacitance, the less the gate capacitors' oxide compensates the bias current.
At slow_cold the converter settled on codes 1 and 2 with a residual of 30.3% in an 18-cycle run, and at fast_hot the sampler bit changed once outside the strobe at code 13.

The drawn one-shot can replace its schematic once its pulses stay within the 10% of the architecture at every corner, for example with the bias-current trim that the architecture names as the fallback, or with a larger share of gate capacitance against wiring, such as a bank folded into several rows around a shorter ramp.
