Timing core layout
==================

The dead-time delay, the sampler and the one-shot are drawn by layout/timing_core.py with klayout.db, one GDS cell each.
Devices are placed in rows, each device on its own diffusion with its gate contact below it, and each row has a channel of horizontal tracks below it at a pitch of 0.42 um.
Every pin reaches its track on a met1 drop.
The script contains no router and no track search: each cell lists by hand, for every channel, the track of every net in it.

.. list-table:: Drawing style
   :header-rows: 1

   * - Net
     - Drawn on
     - Given by
   * - local net (inverter output, slow node, ramp kill, unit net)
     - li band in the channel of its own row, reached through an mcon
     - the cell's list of local nets and the channel's table
   * - global net (supplies, selects, codes, ports)
     - met2 track
     - the channel's table
   * - net in more than one channel
     - met3 strap at a fixed x, with a via2 onto its track in every channel
     - the cell's strap table
   * - port
     - met2 label on its first track
     - the netlist

The one-shot's timing bank uses a second kind of row, mirrored under the channel of the row above it, so that both rows reach one channel from either side.
The script checks its tables and stops with an error naming the nets when two nets would share a track segment, when a net listed as alone has a neighbour on the next track, when two drops from opposite sides of a shared channel would cross, when a net leaves its channel without a strap, when a local net is a port or leaves its channel, when two straps or plate pins lie closer than 0.8 um, or when a device of the netlist is not placed.
Every port is labelled on met2.

Wide devices are drawn in fingers of at most 12.5 um, and copies of m as devices of their own.
Before drawing, the script compares the model bin of every finger with the bin of its schematic device, from the lmin, lmax, wmin and wmax of the kit's models at the typical corner, and exits with an error if they differ, because LVS merges the fingers while the extracted netlist simulates each finger in its own bin.
tests/test_layout_bins.py feeds that check a 25 um sink in two and three fingers, which pass, and in five and four fingers, shorter fingers, a halved pMOS, an unknown model and a missing kit, which must fail.
An 8 um wide device cannot be split inside its bin, which starts at 7 um, so the sampler's input pair is four separate 2 um by 2 um instances a side in the netlist (xinp0 to xinp3 and xinm0 to xinm3, each with its own mismatch draw), and every drawn device is its schematic device.
They are placed in common centroid (ABBA BAAB) between two dummies of the same size, with taps outside the dummies and at the centre only.
The right half is mirrored, so that of the four drains on either side three face a tail source and one faces the centre tap.
The attenuator capacitors stay interdigitated with a dummy unit at each end.

A tap ring with li and met1 along it, contacted every 0.6 um, surrounds the sampler's StrongARM row with its attenuator outputs and reset switches, and the one-shot's sources, comparator and timing bank with the ramp between them.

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
     - 0.3, 0.74, 0.38, 0.44, 0.33, 0.61, 1.52, 3.26 um (0.15, 0.65, 0.3, 0.33, 0.3, 0.42, 1.4, 3.2 um on the channel-router drawing)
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

The figures below come from the block benches deadtime_taps and sampler on the extracted cells.
The channel-router column is the drawing before the hand-track one, built from its own script and run with the same commands, on the same netlists except that its sampler pair was two 8 um devices, each drawn as four 2 um fingers.
The converter, core_yield and the model bench have not been run on the present drawing.

Sampler
~~~~~~~

The sampler figures come from `signoff sim signoff/sampler.toml sampler --corner tt,slow_cold,fast_hot -j 2`, and the whole-pair column from the same bench at tt on the drawing of the previous revision, with each 8 um input device whole between two 8 um dummies.

.. list-table:: Sampler at tt, extracted
   :header-rows: 1

   * - Figure
     - Channel router
     - Whole pair
     - Common centroid
   * - early with sw 5 mV above storage
     - 1
     - 1
     - 1
   * - early with sw 5 mV below storage
     - 0
     - 0
     - 0
   * - strobe_delay_ns
     - 9.48
     - 8.37
     - 8.46
   * - done_ns
     - 39.0
     - 31.2
     - 32.6
   * - routing on strobe, tail, dp and dm
     - 21.5, 16.4, 23.7 and 22.8 fF
     - 14.6, 3.3, 7.2 and 6.4 fF
     - 18.7, 10.3, 11.1 and 10.2 fF

.. list-table:: Sampler over the corners, common centroid, extracted
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - early with sw 5 mV above storage
     - 1
     - 1
     - 1
   * - early with sw 5 mV below storage
     - 0
     - 0
     - 0
   * - strobe_delay_ns
     - 8.46
     - 19.60
     - 4.57
   * - done_ns
     - 32.6
     - 56.9
     - 23.0

The figures of sampler_plus and sampler_minus therefore hold at every corner, and the row sampler_bits holds.
The common-centroid pair spans ten devices in place of four, so its tail, drain and strobe nets are about 20 um longer, and done_ns is 1.4 ns longer at tt than with the whole pair.
A first placement in the order ABBA ABBA, in which every dm drain faced a tail source while two dp drains faced the centre tap (2.45 fF from dm to tail against 1.23 fF from dp), read late with sw 5 mV above storage at fast_hot.
In the present order the two couplings are 2.04 and 1.64 fF.

The offset over 30 mismatch samples at tt (`signoff sim signoff/steady_boost.toml sampler_offset --corner tt --samples 30 -j 2`, seeds 1 to 30, sampler extracted) is under 15 mV in every sample, with a mean of 2.89 mV, a standard deviation of 3.17 mV and a worst sample of 7.9 mV (seed 5), so the mean plus and minus three standard deviations lies from -6.63 to 12.41 mV and both sampler_offset rows hold.
The channel-router drawing gave 2.03 mV, 2.89 mV and 7.3 mV (Mismatch, Results).
Note that the kit draws mismatch in instance order, and the extracted netlist numbers its devices in its own order, so a seed does not give the same draw to a device here as on the earlier drawings.

Dead-time taps
~~~~~~~~~~~~~~

The taps come from `signoff sim signoff/deadtime.toml deadtime_taps --corner tt,slow_cold,fast_hot -j 2`.
The delay lengths were first set on the channel-router drawing, with about 4 fF of routing on each slow node and 10 fF on each tap.
The local nets now lie on li close to their row, and the extracted wiring is 2.9 to 4.3 fF on the slow nodes (3.5 to 5.2 fF before) and 6.8 to 10.5 fF on the taps (9.0 to 12.8 fF before), so with those lengths every tap was up to 8% earlier at tt.
The slow nMOS lengths were then set again on the present drawing at tt (table of sizes above), and every tap at tt is now within 0.2% of the channel-router drawing.

.. list-table:: Dead-time taps at tt, extracted, ns
   :header-rows: 1

   * - Select
     - Channel router
     - Hand tracks, first lengths
     - Hand tracks, present lengths
     - Change against channel router
   * - 0
     - 2.172
     - 2.122
     - 2.168
     - -0.2%
   * - 1
     - 3.091
     - 2.957
     - 3.096
     - +0.2%
   * - 2
     - 3.603
     - 3.446
     - 3.605
     - +0.1%
   * - 3
     - 4.194
     - 3.934
     - 4.195
     - 0.0%
   * - 4
     - 4.706
     - 4.417
     - 4.702
     - -0.1%
   * - 5
     - 5.233
     - 4.831
     - 5.237
     - +0.1%
   * - 6
     - 8.053
     - 7.451
     - 8.054
     - 0.0%
   * - 7
     - 15.871
     - 15.155
     - 15.875
     - 0.0%

.. list-table:: Dead-time taps at slow_cold and fast_hot, extracted, ns
   :header-rows: 1

   * - Select
     - slow_cold, channel router
     - slow_cold, present
     - fast_hot, channel router
     - fast_hot, present
   * - 0
     - 4.631
     - 4.560 (-1.5%)
     - 1.012
     - 1.025 (+1.2%)
   * - 1
     - 6.024
     - 5.964 (-1.0%)
     - 1.679
     - 1.683 (+0.3%)
   * - 2
     - 7.229
     - 7.118 (-1.5%)
     - 1.978
     - 2.002 (+1.2%)
   * - 3
     - 8.247
     - 8.070 (-2.1%)
     - 2.332
     - 2.378 (+2.0%)
   * - 4
     - 9.130
     - 8.944 (-2.0%)
     - 2.671
     - 2.710 (+1.5%)
   * - 5
     - 10.078
     - 9.797 (-2.8%)
     - 3.035
     - 3.102 (+2.2%)
   * - 6
     - 14.169
     - 13.885 (-2.0%)
     - 4.991
     - 5.044 (+1.1%)
   * - 7
     - 25.075
     - 24.791 (-1.1%)
     - 10.183
     - 10.231 (+0.5%)

The taps rise in order at every corner (taps_rising = 1), and the row dead_time_order holds.
The present taps are 1.0 to 2.8% earlier than those of the channel-router drawing at slow_cold and 0.3 to 2.2% later at fast_hot, so they spread a little less over the corners.
In the deadtime bench, which loads each tap with the one-shot's trigger input in place of 10 fF, the channel-router drawing gave 2.17 to 15.95 ns at tt, 4.56 to 25.00 ns at slow_cold and 0.99 to 10.19 ns at fast_hot, and the present taps in deadtime_taps lie within 1.0%, 1.8% and 3.5% of those figures at the three corners (the largest being tap 0 at fast_hot, 35 ps later).
The row dead_time_early (the pMOS gate falls at most 0.5 ns before sw reaches storage) is judged on the converter bench, which has not been run on the present drawing.
In deadtime_taps no fast_hot tap is earlier than on the channel-router drawing, so the taps do not bring the gate earlier there.

Corner spread
-------------

On the channel-router drawing the ratio of extracted to schematic taps was 1.0 to 1.08 at tt, 1.06 to 1.21 at slow_cold and 0.88 to 0.94 at fast_hot.
The extracted wiring capacitance is the same at every corner, because a corner's capacitance setting moves the kit's capacitor models and not the extraction, so this spread does not come from the wiring following the corner, and its cause has not been traced.
No single set of sizes brought that spread of about 27% inside the 10% window at all three corners, so the slow_cold taps and the two shortest fast_hot taps stayed outside it.
The schematic with the present lengths has not been run, so the ratios of the present drawing are not known.

With standard latch devices the decision time from strobe to done was three to eight times the schematic's on the extracted sampler (up to 209 ns at slow_cold), from the routing on strobe (22 fF) and on the StrongARM's output nodes with its weak tail, and both latch halves sat in weak inversion at 1.25 V and cold.
The latch is now built of low-vt devices, and done follows the strobe by 39, 68 and 28 ns at tt, slow_cold and fast_hot on the channel-router drawing (sampler bench in the final CI run), with the bit and done latch nodes each carrying about 25 fF of hold capacitance.

One-shot
--------

The one-shot is drawn in a logic row and two ringed rows that share one channel.
The logic row holds the code decode above the bank's switches and the enable gates above the done latch, and the codes, enable, trig, ready and block reach the channel below on met3 straps.

The sixteen ramp sources lie in one n-well in the first ringed row, eight on either side of the comparator pair and its tail, because their matching sets the pulse's mismatch.
The pair is drawn side by side, each 16 um device as two 8 um fingers in its model bin, with the tail between the two devices and the trickle device beside them.
The 36 um source dummy follows the sources as three 12 um fingers.
The rest of the row holds the comparator's mirror and output stage, the trip inverter, the settle delay, the done latch, run and qp, and the 15 um gate capacitor of the sources lies under the channel there.

The timing bank is the second ringed row, mirrored under the sources, so that both rows reach the channel between them from either side.
Its binary units are interleaved in the order 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 with a dummy unit at each end, so that the centroids of bits 1 to 3 lie on the unit of bit 0.
That unit sits between the holds and the switches, and a tap lies between neighbouring devices of the bank.
The switches, the base capacitor, the two ramp resets, the ramp switch and the comparator's two loads lie under the comparator pair, so the ramp is one li track of about 21 um.
The capacitors of codes 15, 2 and 1 lie beyond the dummies.
The ramp, the unit nets and the comparator's cla, clb, ctail and cout are drawn on li with both neighbouring tracks left empty, and the other local nets on li beside their devices.
The supplies, pgate, pbias, threshold, qp and the straps' nets have a met2 track each.
The tap ring surrounds the sources, the comparator, the bank and the logic of the second row.

Where a drop from the bank lands on its track within 0.4 um of a drop of the same net from the sources, the script joins the two on met1 and draws one via, because two vias side by side break the via and metal spacing rules.
The drawn cell is 12676 um2 in the signoff figure, and it is clean in DRC and LVS (`signoff run signoff/oneshot.toml --only drc,lvs`).

.. list-table:: Extracted wiring of the one-shot, fF
   :header-rows: 1

   * - Net
     - Total
     - Largest parts
   * - ramp
     - 24.5
     - 10.0 to vss, 1.9 to cla
   * - src
     - 52.6
     - 28.3 to vctl, 9.9 to pgate
   * - rb0, rb1, rb2, rb3
     - 7.0, 13.7, 15.2, 28.5
     - 2.6 from rb1 to rb3
   * - rc1, rc2, rc15
     - 10.8, 10.7, 12.9
     - 2.2 from rc1 to rc2
   * - cla, clb, ctail
     - 18.4, 17.3, 11.3
     - 8.0 and 7.6 to vss
   * - cma, cout
     - 5.4, 6.0
     - 0.9 from cout to trip

The figures come from the extracted netlist that `signoff extract signoff/oneshot.toml oneshot` writes.
The interleaved unit nets run along the bank on tracks of their own, so rb3 reaches eight units and rb0 one, and their wiring is 3.6, 3.8, 6.8 and 7.0 fF per unit for bits 3 to 0.
src carries the wiring of a row of sixteen 8 um drains, and it adds to the ramp while the sources run.

The sizes and the extracted tables of this section were set and run with the sources' gate hold on trig, before it moved to run (design failure notes). With the hold on run the same drawing gave codes 2, 8 and 14 of 346.9, 497.0 and 648.8 ns at tt, 426.6, 594.1 and 765.6 ns at slow_cold and 303.2, 439.1 and 576.2 ns at fast_hot, coverage margins of 80.1, 0.4 and 55.2 ns and comparator lags of 28.7, 77.5 and 13.9 ns (oneshot_table in the clean-clone CI at 83bce08, extracted).

Sizes set on the extracted cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The timing capacitors were resized at tt on the extracted cell and then set again so that the coverage margins at slow_cold and fast_hot are about equal.
LVS matches the drawn cell against the schematic with these sizes.

.. list-table:: Timing capacitors, w by l in um
   :header-rows: 1

   * - Capacitor
     - Schematic before
     - Now
   * - base (xcbase)
     - 1 by 1
     - 0.5 by 0.5
   * - from code 1 (xcc1)
     - 3 by 4.04
     - 0.5 by 0.5
   * - from code 2 (xcc2)
     - 3 by 5.3
     - 3 by 3.33
   * - code 15 only (xcc15)
     - 5 by 4.45
     - 5 by 4.58
   * - units of bits 0, 1, 2, 3
     - 1.61 square
     - 1.5, 1.56, 1.58 and 1.54 square

Pulses
~~~~~~

The extracted columns come from `signoff sim signoff/oneshot.toml oneshot_table --corner tt,slow_cold,fast_hot -j 2` with the sizes above, and the schematic columns from `signoff sim signoff/steady_boost.toml oneshot_table --corner tt` and `--corner slow_cold,fast_hot --schematic -j 2` with the schematic's sizes before resizing.
The bench runs the one-shot on the bias, pulse_n and switch_p schematics.

.. list-table:: One-shot pulse, ns
   :header-rows: 1

   * - Figure
     - Schematic, tt
     - Schematic, slow_cold
     - Schematic, fast_hot
     - Extracted, tt
     - Extracted, slow_cold
     - Extracted, fast_hot
   * - Code 0
     - 116.2
     - 155.1
     - 97.1
     - 198.5
     - 265.2
     - 165.3
   * - Code 1
     - 226.1
     - 270.7
     - 200.8
     - 234.7
     - 304.2
     - 198.4
   * - Code 2
     - 361.1
     - 411.1
     - 328.3
     - 340.2
     - 418.1
     - 296.7
   * - Code 8
     - 484.2
     - 534.4
     - 437.0
     - 468.7
     - 558.7
     - 412.7
   * - Code 14
     - 606.8
     - 656.7
     - 546.3
     - 598.9
     - 700.5
     - 531.1
   * - Code 15
     - 786.5
     - 837.8
     - 712.4
     - 787.7
     - 901.4
     - 707.6
   * - Steps, codes 2 to 14
     - 20.4 to 20.7
     - 20.3 to 20.8
     - 17.9 to 18.7
     - 17.5 to 24.3
     - 19.1 to 26.5
     - 15.7 to 22.0
   * - Comparator lag at code 8
     - 10.1
     - 34.9
     - 4.3
     - 28.6
     - 76.5
     - 13.9
   * - coverage_margin_ns
     - 65.9
     - 15.9
     - 25.3
     - 77.9
     - 8.9
     - 10.1
   * - Monotonic
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1

The row one_shot_coverage of signoff/oneshot.toml therefore holds at all three corners, with 8.9 ns to spare at slow_cold and 10.1 ns at fast_hot.

The extracted comparator lag is about three times the schematic's at every corner.
The comparator's output node cout carries 6.0 fF of wiring and drawn drains larger than the schematic's, so it slews about 2.5 times slower towards the trip inverter's threshold (17 against 45 mV/ns after the crossing, in copies of the tt deck that saved cout, run on the schematic and on an earlier state of this drawing whose cout carried 7.0 fF).
The lag adds 76.5 ns at slow_cold against 13.9 ns at fast_hot, so the extracted table spreads by +23% and -13% about tt at code 2, against +14% and -9% for the schematic.
To hold code 2 at or below 427 ns at slow_cold and code 14 at or above 521 ns at fast_hot, the extracted table at tt starts lower than the 360 ns of the architecture and takes longer steps, 21.5 to 22.0 ns a unit in the fit over codes 2 to 14.
Code 0 stays near 200 ns at tt against about 110 ns, because the wiring of the ramp and src and the lag add about 80 ns that no capacitor of the bank takes away, and code 1 is set 36 ns above it.
The steps spread from 17.5 to 24.3 ns at tt although the bits' fitted units agree within 3%, because the unit nets couple to each other by 1.8 to 2.6 fF, and a coupling counts only while one of its two nets is on the ramp.

Earlier drawings
~~~~~~~~~~~~~~~~

The one-shot before the comparator ended its ramp at a detector, switched each unit with a pMOS and nMOS pair and drew its current through a sink.
It was drawn and resized three times, and none of these drawings is in the tree.

.. list-table:: Timing capacitors of the earlier one-shot, w by l in um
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

The first attempt was the channel-router drawing with the schematic's sizes.
Its ramp carried 42.2 fF of wiring and its detector output 50.5 fF, and at tt codes 2 to 14 stepped by 27.4 to 31.0 ns, with code 8 at 719.5 ns against 481.2 ns on the schematic and code 0 at 220.7 ns against 110.7 ns (oneshot_table with a bench-side bias, extracted and schematic).

The second attempt resized that drawing on its extracted cell, keeping the bank in mirrored pairs around one n-well with the units of one bit adjacent.
At tt its codes 2 to 14 ran from 362.7 to 610.9 ns, but the steps that switch bit 2 in were 22.93 and 22.61 ns against 20 ns within 10%, because a bit's net ran one track across its units, so a lone unit carried less wiring than a unit of bit 3.
Its one_shot_recovery figure was 0.529, 0.449 and 0.718% at tt, slow_cold and fast_hot against 0.5% (oneshot and oneshot_recovery benches with the bias and switch_p schematics, extracted).

The third attempt gave every binary unit a net of its own with its own switch pair and hold, on a short track over its own pins, so every unit net carried 3.30 to 3.34 fF.
It also decoded the ramp kill and the regenerative pull-down in small gates, delayed the precharge until the sink switch had opened and shortened the dummy to 18 um.
Every one-shot row held on its extracted cell, with steps of 19.30 to 20.31 ns and code 0 at 111.2 ns at tt (oneshot_table) and one_shot_recovery at 0.272, 0.246 and 0.333%.
The converter then settled on codes 1 and 2 at slow_cold with a residual of 30.3% in an 18-cycle run and read one sampler disturbance at fast_hot, because the drawn pulses spread by +24% and -23% about tt from code 2 upwards against about +11% and -15% for the schematic.
The wiring is the same at every corner while the bias current moves, so the larger its share of the ramp capacitance, the less the gate capacitors' oxide made up for the bias current.
The present one-shot ends its ramp at a threshold made by the unit current in a resistor, so its pulses follow R·C and not the bias current.
