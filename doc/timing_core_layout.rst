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

A tap ring with li and met1 along it, contacted every 0.6 um, surrounds the sampler's StrongARM row with its attenuator outputs and reset switches, and the one-shot's timing bank with its ramp and detector.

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

The one-shot is drawn in two rows and a timing bank of two more.
The first row holds the enable, ready and code decode logic, and the second the nbias decoupling and the sink's drain overlap, whose 7.5 um fingers of 15 um length each have a tap on both sides to stay within the latch-up distance.

The bank is a row of pMOS switches in one n-well over a shared channel, and a mirrored row of nMOS devices under it.
Every unit is a slice of its nMOS switch, its hold and its capacitor unit, with its pMOS switch straight above the nMOS one, stepped under the ramp, which runs on one met2 track with the tracks on either side left empty.
The script takes the units, switches and holds from the netlist by name (xcb<bit>u<n>, xtgb<bit>n and p, xholdb<bit>, copies of m in order), and the binary units are placed in the order 3 3 2 3 2 1 3 0 3 1 2 3 2 3 3, so that every bit's centroid is the bank's centre, between a dummy unit at each end.
The capacitors of codes 15, 2 and 1 lie beyond the left dummy, and the base capacitor, the ramp kill, the sink switch, the detector, the regenerative pull-down and the output stage beyond the right one, so that the detector output (expired) stays inside the bank.
The 25 um sink is drawn as two 12.5 um fingers, in the model bin of its schematic device.
The unit nets and expired are local nets on li, and the codes reach the bank on straps from the decode row.

The drawn cell is 8940 um2 in the signoff figure.
The extracted wiring of the timing nets is given below, from the extracted netlist of the oneshot_table run at tt.

.. list-table:: Extracted wiring of the one-shot, fF
   :header-rows: 1

   * - Net
     - Channel router
     - Slices under the ramp
     - Coupling to ramp, slices
   * - ramp
     - 42.2
     - 53.2 (14.2 to vss)
     - -
   * - expired
     - 50.5
     - 6.5
     - -
   * - rb0, rb1, rb2, rb3
     - 3.4, 7.3, 15.8, 30.5
     - 3.3, 9.1, 19.2, 35.2
     - 0.4, 0.7, 1.4, 2.7
   * - rc1, rc2, rc15
     - 4.0, 4.3, 5.3
     - 3.9, 4.2, 5.3
     - 0.3, 0.3, 0.3

The ramp carries more wiring than before, because the bank reaches its channel from both sides and every ramp pin drops across half of a 17-track channel, which also holds the select lines of both switch types, the unit nets and the supplies.
The interleaved unit nets are longer than adjacent ones, so the unit nets carry more as well.
signoff/oneshot.toml judges the drawn cell alone with DRC, LVS, extraction and the row one_shot_monotonic on the oneshot_table bench, which steps one one-shot through the 16 codes in a single transient.
In that bench nbias comes from a diode of the bias unit size fed with 19.14 nA, which makes 20 nA at tt, and qp drives kit copies of the switch_p input and of the sampler's qp inverters.

.. list-table:: One-shot pulse at tt, ns
   :header-rows: 1

   * - Figure
     - Schematic
     - Channel router, extracted
     - Slices under the ramp, extracted
   * - Code 0
     - 110.7
     - 220.7
     - 200.2
   * - Code 1
     - 220.3
     - 365.3
     - 325.5
   * - Code 8
     - 481.2
     - 719.5
     - 646.2
   * - Code 15
     - 949.4
     - 1341.2
     - 1175.6
   * - Steps, codes 2 to 14
     - 19.9 to 20.2
     - 27.4 to 31.0
     - 23.4 to 30.5
   * - Monotonic
     - 1
     - 1
     - 1

The schematic column is `signoff sim signoff/steady_boost.toml oneshot_table --corner tt`, and the extracted columns are `signoff sim signoff/oneshot.toml oneshot_table --corner tt` on each drawing.
Code 8 is still 34% longer than on the schematic, and code 0 81% longer.
The converter and core_yield therefore still simulate the one-shot schematic, and signoff/steady_boost.toml gives the one-shot no layout key.
The slow_cold and fast_hot corners and one_shot_recovery have not been run on this drawing.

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

The first resizing kept the channel-router drawing's bank, in which the units were placed in mirrored pairs around one n-well for the two pMOS switches of each pair, with the units of one bit adjacent.
At tt its codes 2 to 14 ran from 362.7 to 610.9 ns, but the steps that switch bit 2 in were 22.93 and 22.61 ns against 20 ns within 10%, because a bit's net ran one track across its units, about (k - 1) pitches plus one slice long for k units, so a lone unit carried less wiring than a unit of bit 3.
Its one_shot_recovery figure was 0.529, 0.449 and 0.718% at tt, slow_cold and fast_hot against 0.5% (oneshot and oneshot_recovery benches with the bias and switch_p schematics, extracted).

The second resizing gave every binary unit a net of its own with its own switch pair and hold, on a short track over its own pins, so every unit net carried 3.30 to 3.34 fF.
It also decoded the ramp kill and the regenerative pull-down in small gates that reach the ramp through one nMOS each, because the series stacks on the ramp left floating nodes that the next ramp shared charge with, and it delayed the precharge until the sink switch had opened, because the early precharge charged sinkd and kicked nbias by 7.6 mV.
The dummy became 18 um, because on the drawn cell the 20 um dummy overshot at expiry.
On its extracted cell every one-shot row held.
Codes 2 to 14 stepped by 19.30 to 20.31 ns at tt and code 0 was 111.2 ns (oneshot_table), the bench with the real bias gave 19.60 to 20.03 ns steps at tt, and one_shot_recovery read 0.272, 0.246 and 0.333%.
With it the converter missed at two corners, though (Drawn one-shot too long for the converter at slow_cold, in the design failure notes).
The drawn pulses spread by +24% at slow_cold and -23% at fast_hot about tt from code 2 upwards (bench with the real bias), against about +11% and -15% for the schematic. The wiring is the same at every corner while the bias current moves, so the larger the wiring's share of the ramp capacitance, the less the gate capacitors' oxide compensates the bias current.
At slow_cold the converter settled on codes 1 and 2 with a residual of 30.3% in an 18-cycle run, and at fast_hot the sampler bit changed once outside the strobe at code 13.

The drawn one-shot can replace its schematic once its pulses stay within the 10% of the architecture at every corner, for example with the bias-current trim that the architecture names as the fallback, or with a larger share of gate capacitance against wiring, such as a bank folded into several rows around a shorter ramp.
