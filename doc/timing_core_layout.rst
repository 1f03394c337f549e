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

The drawn cell is 218 by 31 um (6325 um2 in the signoff figure), and its extracted netlist has about 770 lines.
The extracted wiring of the timing nets is given below (`signoff extract layout/oneshot.toml oneshot`).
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

The ramp wiring sets most of code 0, so on the drawn cell the base capacitor must be small, and every timing capacitor was resized on the extracted cell as in the table below.
These sizes are not in the schematic, because the converter and core_yield still simulate the one-shot schematic with its earlier sizes, so with the present schematic the drawn cell gives longer pulses. Both change together once the converter takes the drawn one-shot.
Code 15 was held below the schematic's 950 ns, because slow_cold stretches the drawn code 15 by about 18% and the oneshot bench then refused a pulse that ended within 50 ns of its trigger's fall at 1.1 us (the trigger is now held 1.5 us).

.. list-table:: Timing capacitors, w by l in um
   :header-rows: 1

   * - Capacitor
     - Schematic
     - Found on the drawn cell
   * - base (code 0)
     - 3 by 3.06
     - 0.84 by 0.72
   * - from code 1
     - 3 by 2.93
     - 3 by 2.25
   * - from code 2
     - 3 by 4.04
     - 3 by 3.09
   * - code 15 only
     - 5 by 7.12
     - 5 by 4.05
   * - binary unit
     - 1.36 by 1.36
     - 1.08 by 1.08

Figures
~~~~~~~

The extracted columns come from `signoff run layout/oneshot.toml -j 2` with the capacitors of the table above in the schematic, which runs DRC, LVS, extraction and the benches oneshot and oneshot_recovery at tt, slow_cold and fast_hot, with the bias and switch_p schematics.
One corner of one bench on the extracted cell is run with `signoff sim layout/oneshot.toml oneshot --corner tt`.
The schematic columns are the code table of the present schematic, as given in the One-shot document (Figures).
Codes 2 to 14 must step by 20 ns within 10% at tt, and code 0 must lie within 10% of 110 ns.

.. list-table:: One-shot pulse, ns
   :header-rows: 1

   * - Figure
     - tt schematic
     - tt extracted
     - slow_cold schematic
     - slow_cold extracted
     - fast_hot schematic
     - fast_hot extracted
   * - Code 0
     - 109.6
     - 108.8
     - 128.7
     - 164.9
     - 84.6
     - 60.3
   * - Code 1
     - 220.6
     - 220.7
     - 247.6
     - 290.4
     - 183.0
     - 151.5
   * - Codes 2 to 14
     - 361.8 to 602.4
     - 362.7 to 610.9
     - 400.3 to 657.2
     - 449.9 to 736.3
     - 308.5 to 525.0
     - 266.4 to 467.9
   * - Steps, codes 2 to 14
     - -
     - 19.80 to 22.93
     - -
     - 22.80 to 26.67
     - -
     - 16.04 to 18.41
   * - Step from code 7 to code 8
     - 20.04
     - 19.80
     - 21.40
     - 22.80
     - 17.97
     - 16.04
   * - Code 15
     - 952.4
     - 881.3
     - 995.2
     - 1043.4
     - 850.6
     - 687.2
   * - Monotonic
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1

The steps that switch bit 2 in (codes 3 to 4 and 11 to 12) are 22.93 and 22.61 ns at tt, outside the 10% window, and every other step lies between 19.80 and 20.62 ns.
A bit's net runs one track across its units, so its length is about (k - 1) pitches plus one slice for k units, and a single unit carries less wiring than a unit of bit 3.
Taken from the steps at tt of the previous revision, whose bank was the same, one unit of bits 0 to 3 cost 20.1, 20.2, 20.8 and 20.4 ns, so bit 2 switched in against bits 1 and 0 gives the longest step.
Closing these two steps needs the same track length for every unit of every bit.

At fast_hot the extracted pulses are shorter than the schematic's, by 29% at code 0 and 11% at code 14, because the ramp wiring that sets most of code 0 follows the low capacitance corner.
The 10% windows are set at tt only.

.. list-table:: Recovery, width_shift_pct on the extracted cell (at most 0.5%)
   :header-rows: 1

   * - tt
     - slow_cold
     - fast_hot
   * - 0.529
     - 0.449
     - 0.718

At tt the largest spread is code 0, whose pulse 1.5 us after the first is 0.33% longer, and fast_hot misses by more.
nbias is kept on a channel track of its own with the next track empty, because the first resized drawing ran en beside it (1.0 fF) and gave 0.93% at tt and 0.71% at slow_cold.

The figure of one_shot_monotonic is 1 at all three corners, but `signoff run layout/oneshot.toml -j 2` ends in SIGNOFF FAIL, because signoff fails every row whose benches still take the bias and switch_p schematics and because one_shot_recovery misses at tt and fast_hot.
With two benches side by side on a shared machine, the extracted oneshot bench takes about 9 minutes a corner and the oneshot_recovery bench about 4 minutes.
layout/oneshot.toml stays out of CI, and the converter and core_yield still simulate the one-shot schematic, until the two bit 2 steps and the recovery hold and bias and switch_p are drawn.
