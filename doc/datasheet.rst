Steady-Boost datasheet
======================

Steady-Boost is a boost converter IP for thermoelectric energy harvesting on SKY130. It draws power from a thermoelectric generator of 120 mV behind 212 Ω, which delivers 17 µW at its matched point of 60 mV, and charges a 100 nF storage capacitor held near 1.8 V. It switches at 5 kHz from a system clock, through an external 100 µH inductor, and its controller runs from a 1.35 V control rail.

Each rising clock edge turns the nMOS switch on for a fixed time τN of 13.7 µs, which sets the converter's input resistance to that of the source (Rin = 2L/(τN²·fs)), so the generator stays at its matched point without a tracking loop. The inductor current then charges the switching node (sw) up to storage, and the pMOS switch carries it into storage for a time τP set by a one-shot. After the pMOS turns off, a sampler decides whether sw ended above storage (the current was still flowing forward, τP too short) or below it (the current had reversed, τP too long). A 4-bit up/down counter moves the one-shot code by one step each cycle on that bit, and a decoder derives from the same code the dead time before the pMOS turns on. The pMOS therefore turns off near zero current and on near zero voltage. A damper ties sw to the input once the sampler has decided, so each cycle starts without current and without ringing.

Block diagram
-------------

.. code-block:: text

                        vin ──┬─────────── L 100 µH ───────────┬── sw
                              │                                 │
     clk ──► pulse_n ──qn_late──► switch_n (nMOS 4.25 mm, damper sw─vin)
               │  └─damp──────────┘                             │
               qn                                               │
               ▼                                                │
            deadtime ──trig──► oneshot ──qp──► switch_p (pMOS 1.5 mm, level shifter) ──► vst
               ▲                  ▲  ▲              │ gate_up
               │ sel[2:0]   code[3:0] block         ▼
            search ◄──────── early ◄────── sampler (attenuators, StrongARM) ◄── sw, vst_ctl
               ▲
             clk, rst_n, ready ◄── bias (beta multiplier, start-up, ready, vcm) ──► nbias, pbias

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Block
     - Function
   * - bias
     - Beta multiplier in weak inversion on a res_high_po resistor (20 nA unit current at tt), start-up, ready flag and the sampler's common level vcm
   * - pulse_n
     - τN timer: the unit current ramps a thin-oxide MOS capacitor to a threshold made by the unit current in a res_high_po resistor, so τN is an R·C. Also times the damper in blocked cycles
   * - switch_n
     - nMOS power switch (4.25 mm) with a tapered driver, and the ring damper from sw to vin
   * - deadtime
     - Multiplexed inverter chain, eight taps from about 2 to 16 ns at tt, triggered by the fall of qn
   * - oneshot
     - Current-starved one-shot with 16 codes that sets the pMOS on-time
   * - switch_p
     - pMOS power switch (1.5 mm, hvt, well on vst) with a tapered driver from storage and a cross-coupled level shifter whose power-on state holds the pMOS off
   * - sampler
     - Capacitive attenuators of sw and vst_ctl, reset to vcm while qp is high, and a StrongARM comparator strobed after the pMOS gate rises
   * - search
     - Saturating 4-bit counter, reset to code 8, decoder to the dead-time select, low-input guard. SystemVerilog on sky130_fd_sc_hd

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Allowed range
     - Description
   * - sw
     - inout
     - power
     - −0.7 to 2.5 V from outside. The IP itself drives sw up to about 2.6 V at slow_cold (see Caveats)
     - Switching node, to the external inductor and its 15 pF
   * - vin
     - input
     - power
     - 0 to 0.12 V
     - Input node at the inductor's other end, return of the damper
   * - vst
     - inout
     - power
     - 1.8 V nominal, at most 1.95 V
     - Storage node, source and well of the pMOS switch
   * - vst_ctl
     - supply
     - storage
     - equal to vst
     - Storage rail of the pMOS driver, the level shifter and the sampler reference. It is tied to vst outside the IP and kept apart so that its current can be measured
   * - vctl
     - supply
     - control
     - 1.25 to 1.5 V
     - Control rail
   * - vss
     - ground
     -
     - 0 V
     -
   * - clk
     - input
     - control
     - 0 to vctl
     - 5 kHz switching clock. A rising edge starts a cycle
   * - rst_n
     - input
     - control
     - 0 to vctl
     - Asynchronous reset of the search, low sets code 8
   * - code[3:0]
     - output
     - control
     - 0 to vctl
     - Search state, for observation

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Control rail vctl
     - 1.25 to 1.5 V (1.35 V typical)
   * - Storage voltage
     - 1.8 V, held by the system's load
   * - Temperature
     - −20 to 85 °C
   * - Source
     - thermoelectric generator, 120 mV open circuit behind 212 Ω at the typical point, 10 µF input capacitor
   * - Inductor
     - 100 µH, 0.3 Ω series resistance, 15 pF at sw
   * - Storage capacitor
     - 100 nF
   * - Clock
     - 5 kHz, 50% duty cycle, edges of a few nanoseconds. It may run through a vctl ramp of up to 1 ms. With a slower ramp it must stay stopped until vctl is within 1.25 to 1.5 V
   * - Cold start
     - not supported. Storage and vctl must be supplied by the system

The sign-off corners are tt (1.35 V, 25 °C), slow_cold (ss transistors with high resistors and capacitors, 1.25 V, −20 °C) and fast_hot (ff transistors with low resistors and capacitors, 1.5 V, 85 °C).

Electrical characteristics
--------------------------

The figures of this section and of the tables below describe the revision of the CI run at a9d8713, whose one-shot ended its ramp at an inverter's trip and was simulated from its schematic. The present one-shot ends its ramp at a comparator against pulse_n's held threshold and is simulated extracted, and the figures of the present revision's specification rows are in the README's results, from its own CI run. Unless a row says otherwise, every figure below comes from the CI run on a clean clone at a9d8713 (``bash .ci/run``, signoff run of signoff/steady_boost.toml). The converter runs 12 cycles from code 8 at a matched 60 mV source and is judged over the last 6, which lie after settling. In every transistor figure the dead-time delay and the sampler are their drawn cells, extracted, and every other block, the one-shot among them, is its schematic with junction areas. Min and max are over the three corners, and typ is tt.

.. list-table::
   :header-rows: 1
   :widths: 28 22 8 8 8 7 19

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Bench, view
   * - Efficiency
     - 60 mV matched input, controller counted
     - 88.87
     - 92.24
     - 92.24
     - %
     - converter, transistors
   * - Inductor current at pMOS turn-off, worst settled cycle
     - share of the cycle's peak
     - 3.20
     - 5.35
     - 7.20
     - %
     - converter, transistors
   * - Settling from code 8
     - first cycle in the final band
     - 2
     - 2
     - 5
     - cycles
     - converter, transistors
   * - Settled codes
     -
     - 2 and 3 (slow_cold)
     - 5 and 6
     - 9 and 10 (fast_hot)
     -
     - converter, transistors
   * - Controller power, both rails, drivers included
     - 5 kHz
     - 0.171
     - 0.214
     - 0.641
     - µW
     - converter, transistors
   * - Input voltage over the window
     - 60 mV matched source
     - 59.3
     - 59.3
     - 61.1
     - mV
     - converter, transistors
   * - Share of the available 16.98 µW extracted
     -
     - 99.90
     - 99.92
     - 99.93
     - %
     - converter, transistors
   * - pMOS turn-on before sw reaches storage
     - worst settled cycle
     - 0
     - 0.22
     - 0.49
     - ns
     - converter, transistors
   * - τN
     -
     - 13.17
     - 13.71
     - 13.71
     - µs
     - pulse_n, schematic
   * - τN over 30 mismatch samples
     - tt
     - 12.41
     - 13.87 (σ 0.61)
     - 14.92
     - µs
     - pulse_n_mismatch, schematic
   * - Damper settling of sw to within 10 mV of vin
     -
     - 84.7
     - 84.7
     - 258.6
     - ns
     - switch_n, schematic
   * - nMOS on-resistance
     - 8 mA
     - 0.247
     - 0.247
     - 0.287
     - Ω
     - switch_n, schematic
   * - Sampler bit at ±5 mV about storage
     - real reset and strobe
     - correct
     - correct
     - correct
     -
     - sampler, extracted
   * - Sampler decision, strobe to done
     -
     - 27.7
     - 39.0
     - 68.1
     - ns
     - sampler, extracted
   * - Sampler offset over 30 mismatch samples
     - tt, referred to sw
     - −3.3
     - 2.0 (σ 2.9)
     - 7.3
     - mV
     - sampler_offset, extracted
   * - Sampler input noise, estimate
     - kT/C and comparator, referred to sw
     - 311
     - 448
     - 598
     - µV rms
     - sampler_noise, extracted, from .noise
   * - Timing-core yield
     - slow_cold, 40 mismatch samples, monotonic one-shot and offset under 15 mV
     - 40 of 40
     -
     -
     -
     - core_yield, one-shot schematic, sampler extracted
   * - Bias current
     - lumped gate loads in place of pulse_n and the one-shot
     - 16.4
     - 20.0
     - 25.4
     - nA
     - bias_startup, schematic
   * - Bias start-up, rail at 90% to current within 5%
     - every node at 0 V, lumped gate loads in place of pulse_n and the one-shot
     - 18.0
     - 22.2
     - 26.1
     - µs
     - bias_startup, schematic
   * - Common level vcm
     -
     - 0.631
     - 0.816
     - 0.965
     - V
     - bias_startup, schematic
   * - Storage lost during power-up
     - vctl ramp of 10 µs, then of 1 ms, storage charged
     - 0.002
     - 0.079, 0.314
     - 1.019
     - mV
     - power_up, power_up_slow, transistors
   * - Largest inductor current during power-up
     - same
     - 7.58
     - 7.85, 9.88
     - 9.88
     - mA
     - power_up, power_up_slow, transistors
   * - Model efficiency
     - 60 mV, 32 cycles, window of 8
     - 90.28
     - 93.33
     - 93.33
     - %
     - model bench, model
   * - Model against transistors
     - tt, 8 cycles, window of 4, model 93.26% against 92.24%
     -
     - 1.02
     -
     - points
     - agreement, model and transistors
   * - Net output power at 15 mV
     - tt, without and with the substrate loss
     -
     - 0.53, −0.06
     -
     - µW
     - model bench, model

The model of the last two rows is a real-number SystemVerilog description of one cycle whose parameters come from block runs at the same corner (doc/model.rst). At slow_cold and fast_hot the model read 92.82% and 90.28% in the same run, against 91.89% and 88.87% on transistors, and 0.179 and 0.625 µW of controller power against 0.171 and 0.641 µW. Its lock sits further from zero current than the transistors' at slow_cold, because it takes the decision at the end of the sampler's 90 ns strobe and decision time.

Efficiency over the input range
-------------------------------

.. image:: model_sweep.png

The curves come from ``make sweep`` at c6d3f7c (doc/model_sweep.csv, written with the plot by model/sweep.py): the model at each corner, with its parameters from the model bench's block runs at that corner, from 10 to 120 mV of matched input in 5 mV steps, 48 cycles with a window of 8. They are model figures, not transistor runs. The net output power is drawn without and, dashed, with the substrate loss of body-diode conduction, which ngspice does not show.

The fine range of the one-shot (codes 2 to 14) holds inputs of about 55 to 80 mV at tt and slow_cold and 55 to 85 mV at fast_hot. There the model reads 89.6 to 93.7%, and the current at turn-off stays within 3.4 to 15.0% of the peak (the upper end at slow_cold, where the model takes the decision late). Above that range the search dithers between codes 14 and 15, because code 15 lies far above code 14, and the turn-off current reaches 21 to 54% of the peak, which costs up to 12 points at the low end of that range. Below it the coarse codes 0 and 1 leave 20 to 52% of the peak at turn-off. Below about 20 mV the search rests at code 0 and the guard blocks the pMOS in four cycles of five, so the body diode ends most transfers.

.. list-table:: Lowest input from which every higher sweep point is locked with a positive net output power (make sweep, model)
   :header-rows: 1

   * - Corner
     - Net power as ngspice would show it
     - Net power less the substrate loss
   * - tt
     - 10 mV
     - 20 mV
   * - slow_cold
     - 10 mV
     - 20 mV
   * - fast_hot
     - 15 mV
     - 20 mV

At 15 mV the model gives 0.53 µW of net output at tt, 0.55 µW at slow_cold and 0.15 µW at fast_hot, so the stretch row on net power at 15 mV is met as ngspice would show it. Less the substrate loss the same points give −0.06, −0.03 and −0.46 µW.

One-shot and dead-time tables
-----------------------------

The one-shot widths come from the oneshot_table bench (schematic, one code after another from a bench-side bias of 19.14 nA, so its corner spread is not the real bias's), and the taps from the deadtime_taps bench of signoff/deadtime.toml (extracted cell, 10 fF load), both in the CI run at a9d8713. The decoder of the search maps codes 0 and 1 to taps 7 and 6, codes 2 to 7 to tap 5, codes 8 to 11 to tap 4, codes 12 to 14 to tap 3 and code 15 to tap 1.

.. list-table::
   :header-rows: 1

   * - One-shot code
     - tt (ns)
     - slow_cold (ns)
     - fast_hot (ns)
   * - 0
     - 110.7
     - 107.0
     - 107.8
   * - 1
     - 220.3
     - 204.6
     - 228.5
   * - 2
     - 360.6
     - 330.0
     - 384.3
   * - 8
     - 481.2
     - 435.8
     - 519.6
   * - 14
     - 600.7
     - 541.0
     - 654.7
   * - 15
     - 949.4
     - 822.6
     - 1060.6
   * - Step, codes 2 to 14
     - 19.9 to 20.2
     - 17.5 to 17.7
     - 22.4 to 22.7

.. list-table::
   :header-rows: 1

   * - Dead-time tap
     - tt (ns)
     - slow_cold (ns)
     - fast_hot (ns)
   * - 0
     - 2.17
     - 4.63
     - 1.01
   * - 1
     - 3.09
     - 6.02
     - 1.68
   * - 2
     - 3.60
     - 7.23
     - 1.98
   * - 3
     - 4.19
     - 8.25
     - 2.33
   * - 4
     - 4.71
     - 9.13
     - 2.67
   * - 5
     - 5.23
     - 10.08
     - 3.03
   * - 6
     - 8.05
     - 14.17
     - 4.99
   * - 7
     - 15.87
     - 25.08
     - 10.18

Search logic
------------

The counter is clocked by the rising edge of clk, so the bit taken in one cycle sets the code of the next. ready from the bias is synchronised by one flip-flop, and while it is low the code is held at 8 and the pMOS is not blocked. When the code is 0 and the bit still says late, block holds the pMOS gate off, so the body diode ends the transfer at zero current. After four blocked cycles one trial cycle at code 0 takes a fresh sample. rst_n resets the counter asynchronously.

The self-checking bench (rtl/search_bench.sv, command bench search_bench) closes the RTL around the model's power stage and checks the walk from code 8, the dither band, saturation at 0 and at 15, the guard and its trial cycle at 10 mV and the recovery to 60 mV, ready low, an asynchronous reset in mid-run and the decoder table: 0 failures. The reset test (rtl/search_reset.sv) finds no unknown output after reset on the RTL or on the synthesised netlist. The kit's stock OpenROAD flow (flow/run.sh, sky130hd, slow corner ss at −40 °C and 1.28 V, fast corner ff at 100 °C and 1.65 V, 5% derate) routes it with no violation, with a worst slack of +0.377 ns (hold at the fast corner) and +4.82 ns of setup at the slow corner on the 10 ns bound given to the asynchronous inputs. No Liberty of sky130_fd_sc_hd lies at 1.25 V, so the slow corner is 30 mV above the rail's floor. The same logic runs as the kit's cell transistors in every converter bench, and the search bench on transistors finds no missed checkpoint at any corner.

Start-up and power-up
---------------------

With every node at 0 V, the bias reaches its current within 5% 18 to 26 µs after the control rail reaches 90% (bias_startup). That bench loads nbias and pbias with two lumped gate transistors in place of pulse_n and the one-shot. With those blocks themselves on the bias lines, wired as the top level wires them, the current settles later than these figures, and no bench of the project measures by how much. Until ready rises, pulse_n, the one-shot and the search are held in reset and both switches are off. pulse_n arms only on a rising clock edge that follows ready, so the first nMOS pulse is a whole one. The level shifter of switch_p holds the pMOS off while vctl is low, in every one of 30 mismatch samples at tt and at slow_cold (pMOS gate at 1.8 V through 10 µs and 1 ms ramps, switch_p_powerup, schematic).

With storage charged and the clock running, a vctl ramp of 10 µs or 1 ms loses at most 1.02 mV of storage, and the inductor current stays below 9.88 mA against a limit of 10 mA (power_up and power_up_slow, the table above, doc/power_up.rst). The margin on the slow ramp at tt is small, because the input capacitor charges towards the open-circuit voltage while the converter waits for ready.

These power-up figures hold for vctl ramps of up to 1 ms. ready is a timer started by the bias start-up, not a check of the rail or of the current, so on a slower ramp it can rise while vctl is still far below its range, where no bench shows the converter working. With a ramp slower than 1 ms the clock must stay stopped until vctl is within 1.25 to 1.5 V.

ready rises 15 to 17 µs before the bias current has settled within 5% (bias_startup, with the same lumped gate loads). With pulse_n and the one-shot on the bias lines in their place, ready leads the settled current by more, so the first cycles after a clock started soon after ready run on a bias current that has not settled. The power-up benches, which carry the blocks themselves, meet their limits, but the item remains open.

Layout of the timing core
-------------------------

The dead-time delay, the sampler and the one-shot are drawn by layout/timing_core.py with klayout.db, one GDS cell each, and each is clean in DRC and LVS (Magic and Netgen) in its configuration of kind analog (signoff/deadtime.toml, signoff/sampler.toml and signoff/oneshot.toml, SIGNOFF PASS in the run at a9d8713).

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (µm²)
     - Extracted wiring capacitance (fF)
     - Used in the converter benches
   * - deadtime
     - 2024
     - 342
     - extracted
   * - sampler
     - 5191
     - 371
     - extracted
   * - oneshot
     - 6768
     - 728
     - schematic (see Caveats)

.. image:: layout_deadtime.png
.. image:: layout_sampler.png
.. image:: layout_oneshot.png

Caveats
-------

- sw overshoots storage by up to a diode drop when the pMOS turns on late or off early, and rings below ground after each turn-off until the damper closes, where the nMOS drain diode clamps it. Over the settled window of the converter runs at a9d8713, sw peaked at 2.10, 2.58 and 1.96 V and fell to −0.45, −0.51 and −0.39 V at tt, slow_cold and fast_hot (read from the bench's waveform file). The peaks at tt and slow_cold exceed the 1.95 V rating of the 1.8 V devices. While sw is below ground, the pMOS switch has storage on its source, well and gate, so storage minus sw, about 2.2 to 2.3 V at 1.8 V of storage, stands across its source to drain and its gate to drain at every corner, fast_hot included, which is also above that rating. Their reliability under either stress has not been assessed, and the charge that the clamp injects into the substrate is not simulated.
- The sampler noise is an estimate from .noise at fixed operating points, because ngspice has no periodic noise analysis and its devices are silent in transient (doc/sampler_noise.rst).
- In silicon, the vertical PNP of the pMOS drain sends most of the body-diode current to the substrate, which no ngspice run shows. The model reports this loss apart. It is small at 60 mV (0.02 µW at tt) but makes the net output negative below about 20 mV, where the low-input guard ends most transfers by the body diode.
- The converter figures above come from the earlier one-shot schematic. With the present one-shot drawn and extracted, the converter at fast_hot dithers over three codes and has not settled into two adjacent codes within the bench's 12 cycles, so its judged window is void, and the fine range of the one-shot covers the 54 to 66 mV window at slow_cold in only about half the mismatch samples (signoff/pending).
- The model sweep was made at c6d3f7c, on the earlier one-shot, whose code 15 (949 ns at tt) lay far above code 14 (601 ns). Between about 80 and 115 mV of input the search then dithered between these two codes. The present drawn one-shot gives 857 and 649 ns at tt, and the sweep has not been made on it.
- τN leaves its window at three crossings of the specification's ranges (doc/crossings.rst), and the converter at the worst of them does not settle within the bench.
- Cold start is not supported.
