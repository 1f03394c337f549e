# Steady-Boost

Steady-Boost is a boost converter IP for thermoelectric harvesting on SKY130. It takes a thermoelectric generator of 120 mV behind 212 Ω at its matched point of 60 mV and charges a 100 nF storage capacitor held near 1.8 V, switching at 5 kHz from an external clock with an external 100 µH inductor. Each cycle turns the nMOS switch on for a fixed 13.7 µs, which matches the converter's input resistance to the source. The pMOS on-time and the dead time before it are found by a 4-bit search: a sampler judges after each turn-off whether the switching node ended above or below storage, and an up/down counter moves the one-shot code one step a cycle, so the pMOS turns off at zero current and on at zero voltage. The control logic runs from a 1.35 V control rail supplied by the system.

## Block diagram

```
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
```

## Results

Every figure below is from the schematic view unless its row says extracted. No figure comes from a model, because the model is not built yet. The converter rows are judged over the last 8 of 14 cycles, after the code has settled, at 60 mV input. The datasheet is not written yet, so this table is the reference for now.

### Converter

Converter bench, `signoff sim signoff/steady_boost.toml converter --corner CORNER`, schematic. The CI run on a clean clone repeated every figure of this table to the printed digits. These runs had the one-shot as it was before its overlap dummy was driven from the inverse of qp (see One-shot timing), and the converter has not been run on the revised one-shot yet.

| Figure | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| Efficiency | 92.39% | 92.05% | 89.24% | at least 72% at tt, 62% at every corner (80% stretch at tt) |
| Residual current at pMOS turn-off, worst cycle | 3.44% | 3.53% | 3.62% | below 8% |
| Settling from code 8 (first cycle in the final band) | cycle 1 | cycle 3 | cycle 3 | within 24 cycles |
| Codes, cycle by cycle | 8 7 6 7 6 7 6 7 6 7 6 7 6 7 | 8 7 6 5 4 5 4 5 4 5 4 5 4 5 | 8 9 8 9 10 9 10 9 10 9 10 9 10 9 | one- or two-code band |
| Controller power, both rails | 0.201 µW | 0.161 µW | 0.600 µW | at most 1.2 µW at tt |
| Input voltage, share of the available 16.98 µW extracted | 59.4 mV, 99.9% | 58.5 mV, 99.9% | 61.8 mV, 99.9% | 54 to 66 mV for a valid window |
| pMOS turn-on before sw reaches storage, worst | 0.19 ns | 0.00 ns | 0.46 ns | at most 0.5 ns (project row) |
| Body-diode conduction before turn-on, worst | 0.00 ns | 1.26 ns | 0.00 ns | |
| Sampler bit changes outside the strobe | 1 | 0 | 3 | none (project row, open) |
| Wall time of the run (8-core machine, shared) | 23.4 min | 23.7 min | 21.9 min | |

The sampler bit still changes outside its strobe in some cycles, because the sampler's done and bit latches flip in the simulator with no input (see the note on sampler latch flips in doc/failures/). The same converter at tt with every tolerance and step ten times tighter gave the same code sequence and an efficiency 0.02 points lower (doc/converter_runs.rst).

### Blocks, mismatch and power-up

| Figure | Value | Limit | Run | View |
|---|---|---|---|---|
| τN at tt, slow_cold, fast_hot | 13.71, 13.44, 13.17 µs | 12.33 to 15.07 µs | pulse_n | schematic |
| τN over 30 mismatch samples at tt | 13.87 ± 0.61 µs, 12.41 to 14.92 µs | every sample 12.33 to 15.07 µs | pulse_n_mismatch, 30 samples | schematic |
| One-shot at tt, codes 0, 8 and 15 | 109.6, 482.5, 952.4 ns, monotonic, middle step 20.0 ns | monotonic | oneshot | schematic |
| One-shot width shift over trigger spacing and step at tt, slow_cold, fast_hot | 0.20%, 0.20%, 0.23% | at most 0.5% (project row) | oneshot_recovery, each corner | schematic |
| Dead-time taps at tt, sel 0 to 7 | 1.1, 1.7, 1.9, 2.1, 2.4, 2.6, 4.6, 11.2 ns, sized for the drawn cell | | deadtime | schematic |
| Dead-time taps at tt, sel 0 to 7, drawn cell | 2.2, 3.1, 3.6, 4.2, 4.7, 5.3, 8.1, 15.9 ns, in rising order at every corner | rising order | deadtime, doc/timing_core_layout.rst | extracted |
| Sampler bit, sw 5 mV above and below storage | 1 and 0 at every corner | 1 and 0 | sampler | schematic, and extracted in signoff/sampler.toml |
| Sampler offset over 30 mismatch samples at tt | -0.47 ± 2.42 mV, worst 5.7 mV | under 15 mV | sampler_offset, 30 samples | schematic |
| Timing-core yield at slow_cold, 1.25 V | 40 of 40 samples good, sampler offset -7.5 to 4.5 mV, smallest one-shot step 8.1 ns | 38 of 40 | core_yield, 40 samples | schematic |
| pMOS gate during power-up, 30 mismatch samples at tt and slow_cold | 1.80 V in every sample | at least 1.7 V | switch_p_powerup | schematic |
| Bias start-up | 7.5 µs at tt, at most 9.1 µs over the corners | at most 100 µs | bias_startup, each corner | schematic |
| Damper settling to 10 mV | 83, 259, 196 ns at tt, slow_cold, fast_hot | below 1000 ns | switch_n, each corner | schematic |
| Power-up over 10 µs, storage lost and largest inductor current | 0.078, 0.022, 0.18 mV and 7.85, 7.75, 7.61 mA at tt, slow_cold, fast_hot | 18 mV, 10 mA | power_up, each corner | schematic |
| Power-up over 1 ms, storage lost and largest inductor current | 0.33, 2.81, 5.22 mV and 9.36, 9.83, 8.66 mA at tt, slow_cold, fast_hot (tt and fast_hot from the revision before) | 18 mV, 10 mA | power_up_slow, each corner | schematic |
| Search logic on the kit's cell transistors | no missed checkpoint at any corner | none | search, each corner | schematic |

The τN, mismatch and power-up rows come from runs on the pulse_n with 8 µm by 4 µm timer sources, and the converter figures above and the core_yield row from the revision before it. The CI run on a clean clone of that revision gave every other figure of this table again, the extracted taps in its deadtime run included. Mismatch runs and their spreads are in doc/mismatch.rst, the block benches at the crossings of the ranges in doc/crossings.rst, and the power-up runs in doc/power_up.rst. At three crossings τN leaves its window, and the converter did not settle at the worst crossing; both stay open in signoff/pending.

The dead-time delay and the sampler are drawn (doc/layout_deadtime.png and doc/layout_sampler.png) and pass DRC, LVS and their rows on the extracted netlists at every corner. Their delay devices are sized on the extracted cells (doc/timing_core_layout.rst), so the schematics alone now give shorter delays (taps of 1.1 to 11.2 ns and a strobe delay of 4.4 ns at tt), and the converter and core_yield, which still simulate the schematics, must take the layouts before their figures stand again. The one-shot is not drawn. The model agreement, the model's low-input figure, the search logic's self-checking bench and its OpenROAD flow are not built yet.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the root of a clone:

| Command | What it does |
|---|---|
| `make converter` | installs the Python packages, synthesises the search logic and runs the whole converter at the typical corner, printing its figures |
| `make test` | installs the Python packages, synthesises the search logic and runs the unit tests of the measurement code and the netlister |

`make signoff` runs the whole sign-off of signoff/steady_boost.toml. `make layout` draws the dead-time delay and the sampler into build/layout/ with the Python named by PYTHON_EXE, which must have the klayout module, and `make pictures` renews their pictures in doc/. `make crossings` runs the block benches at the crossings of the ranges, which CI does not run. `.ci/run` installs what CI needs, runs `make test` and `make layout`, and then `signoff run` on every configuration in signoff/ (steady_boost, deadtime and sampler).

The project needs these tools on the machine: ngspice, Yosys with read_slang, Magic and Netgen, Python 3 with NumPy, pytest and the klayout module, the sky130A kit under $PDK_ROOT, and `signoff`, the sign-off command of this machine. `signoff run` judges every row of the locked limits and the project's own rows, and its last line is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, and the top level steady_boost.spice |
| rtl/ | search logic in SystemVerilog, its Yosys script and the netlister that maps it to the kit's cell subcircuits |
| benches/ | ngspice decks: converter, core_yield, bias_startup, power_up, power_up_slow, the mismatch benches and one block bench per block; board.inc holds the source, inductor, storage, clock and time-step guard that the converter and power-up benches share |
| measure/ | cycle measurement run after the converter bench |
| layout/ | the klayout.db script that draws the dead-time delay and the sampler, and the script that draws their pictures |
| signoff/ | the models configuration, the analog configurations of the drawn cells, the copy of the locked limits and the pending list |
| crossings/ | the configuration of the crossings of the ranges, kept out of CI |
| tests/ | unit tests, with synthetic waveforms in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | design review table, one-shot timing, mismatch, crossings, power-up and converter run notes, layout pictures, design failure notes in doc/failures/ |

The model, the drawn one-shot, the OpenROAD flow of the search logic and the datasheet are not built yet; signoff/pending lists them.

## Run times

Each converter run simulates 2.855 ms (14 whole cycles) on one thread with gear integration and the time-step guard. The three corner runs of the table above took 23.4 min (tt), 23.7 min (slow_cold) and 21.9 min (fast_hot) of wall time side by side on this 8-core machine, which was shared with other runs. One core_yield sample at slow_cold takes about 1.35 min (63 to 104 s over 40 samples run two at a time), and one power_up_slow run 21 to 25 min on the shared machine. Two CI runs on a clean clone (`bash .ci/run`, empty HOME, all three configurations) took 2797 s of wall time with 320 processor-minutes while other runs shared the 8-core machine, and 2219 s with 258 processor-minutes (256 user, 1.5 system) on the machine alone, at the final revision. On a machine of 2 cores it would need at least 129 minutes and would not land within 120; it was not run under `taskset -c 0,1`. Its verdicts were SIGNOFF PASS for deadtime and sampler and SIGNOFF OPEN for steady_boost, with every failed row listed in signoff/pending.
