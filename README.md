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

Every figure below comes from the CI run on a clean clone at 65571ec (`bash .ci/run`, see Run times) unless its row names another run. The drawn deadtime and sampler are simulated from their extracted netlists in every bench, and every other block, the one-shot among them, from its schematic. No figure comes from a model, because the model is not built yet. The datasheet is not written yet, so this table is the reference for now.

### Converter

Converter bench, `signoff sim signoff/steady_boost.toml converter --corner CORNER`, 12 cycles from code 8 at 60 mV input, judged over the last 6 cycles, which lie after settling.

| Figure | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| Efficiency | 92.24% | 91.90% | 88.87% | at least 72% at tt, 62% at every corner (80% stretch at tt) |
| Residual current at pMOS turn-off, worst cycle | 5.35% | 7.20% | 3.20% | below 8% |
| Settling from code 8 (first cycle in the final band) | cycle 2 | cycle 5 | cycle 5 | within 24 cycles |
| Codes, cycle by cycle | 8 7 6 5 6 5 6 5 6 5 6 5 | 8 7 6 5 4 3 2 3 2 3 2 3 | 8 9 8 9 8 9 10 9 10 9 10 9 | one- or two-code band |
| Controller power, both rails | 0.214 µW | 0.171 µW | 0.642 µW | at most 1.2 µW at tt |
| Input voltage, share of the available 16.98 µW extracted | 59.3 mV, 99.9% | 60.4 mV, 99.9% | 61.1 mV, 99.9% | 54 to 66 mV for a valid window |
| pMOS turn-on before sw reaches storage, worst | 0.22 ns | 0.00 ns | 0.49 ns | at most 0.5 ns (project row) |
| Body-diode conduction before turn-on, worst | 0.00 ns | 2.12 ns | 0.00 ns | |
| Sampler bit changes outside the strobe | 0 | 0 | 0 | none (project row) |

### Blocks, mismatch and power-up

| Figure | Value | Limit | Run |
|---|---|---|---|
| τN at tt, slow_cold, fast_hot | 13.71, 13.44, 13.17 µs | 12.33 to 15.07 µs | pulse_n |
| τN over 30 mismatch samples at tt | 13.87 ± 0.61 µs, 12.41 to 14.92 µs | every sample 12.33 to 15.07 µs | pulse_n_mismatch, 30 samples |
| One-shot at tt, codes 0, 8 and 15, schematic | 110.7, 481.2, 949.4 ns, middle steps 19.9 to 20.2 ns, monotonic at every corner | monotonic | oneshot_table (bench-side bias of 20 nA at tt) |
| One-shot, drawn cell at tt, codes 0, 8 and 15 | 220.7, 719.5, 1341.3 ns, monotonic at every corner | monotonic | oneshot_table in signoff/oneshot.toml, extracted |
| One-shot width shift over trigger spacing and step at tt, slow_cold, fast_hot | 0.20%, 0.20%, 0.23% | at most 0.5% (project row) | oneshot_recovery |
| Dead-time taps at tt, sel 0 to 7, drawn cell | 2.17, 3.09, 3.60, 4.19, 4.71, 5.23, 8.05, 15.87 ns, rising at every corner | rising order | deadtime_taps in signoff/deadtime.toml, extracted |
| Sampler bit, sw 5 mV above and below storage, drawn cell | 1 and 0 at every corner, done 39, 68 and 28 ns after the strobe at tt, slow_cold, fast_hot | 1 and 0 | sampler |
| Sampler offset over 30 mismatch samples at tt, drawn cell | worst 7.3 mV, mean plus and minus three sigma -6.6 to 10.7 mV | under 15 mV | sampler_offset, 30 samples |
| Timing-core yield at slow_cold, 1.25 V | 40 of 40 samples good, smallest one-shot step 8.2 to 28.8 ns, offsets -12.5 to 7.5 mV in 5 mV steps | 38 of 40 | core_yield, 40 samples, one-shot schematic, sampler extracted |
| pMOS gate during power-up, 30 mismatch samples at tt and slow_cold | 1.80 V in every sample | at least 1.7 V | switch_p_powerup |
| Bias start-up with the blocks' gate load | 22.2, 26.1, 18.0 µs at tt, slow_cold, fast_hot | at most 100 µs | bias_startup |
| Damper settling to 10 mV | 85, 259, 196 ns at tt, slow_cold, fast_hot | below 1000 ns | switch_n |
| Power-up over 10 µs, storage lost and largest inductor current | 0.079, 0.002, 0.178 mV and 7.85, 7.63, 7.58 mA at tt, slow_cold, fast_hot | 18 mV, 10 mA | power_up |
| Power-up over 1 ms, storage lost and largest inductor current | 0.314, 0.257, 1.019 mV and 9.88, 9.74, 9.04 mA at tt, slow_cold, fast_hot | 18 mV, 10 mA | power_up_slow |
| Search logic on the kit's cell transistors | no missed checkpoint at any corner | none | search |

Mismatch runs and their spreads are in doc/mismatch.rst, the block benches and the converter at the crossings of the ranges in doc/crossings.rst, the power-up runs in doc/power_up.rst, and the one-shot table in doc/oneshot.rst. At three crossings τN leaves its window, and the converter at the worst crossing does not settle within the bench; both stay open in signoff/pending. The ready flag of the bias rises about 15 µs before the bias current has settled within 5%, which is open too.

The dead-time delay, the sampler and the one-shot are drawn (doc/layout_deadtime.png, doc/layout_sampler.png, doc/layout_oneshot.png) by layout/timing_core.py, and each passes DRC, LVS and its own row on its extracted netlist in its configuration of kind analog (signoff/deadtime.toml, signoff/sampler.toml, signoff/oneshot.toml, all SIGNOFF PASS). The dead-time and sampler devices are sized on the extracted cells, and every bench simulates those two extracted (doc/timing_core_layout.rst). The drawn one-shot carries the schematic's sizes, and its wiring makes every pulse about 50% longer, while a drawing resized on the extracted cell spread by +24% and -23% over the corners and left the converter unsettled at slow_cold. The converter and core_yield therefore still simulate the one-shot schematic, which stays open in signoff/pending. The model agreement, the model's low-input figure and the OpenROAD flow of the search logic are not built yet. The search logic's self-checking bench and reset test are built, but their row has no figure until the model's parameter file model/parameters_tt.txt is committed.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the root of a clone:

| Command | What it does |
|---|---|
| `make converter` | installs the Python packages (klayout among them), synthesises the search logic, draws the timing-core cells and runs the whole converter at the typical corner with the drawn deadtime and sampler, printing its figures |
| `make test` | installs the Python packages, synthesises the search logic and runs the unit tests of the measurement code and the netlister |

`make signoff` runs the whole sign-off of signoff/steady_boost.toml. `make layout` draws the dead-time delay, the sampler and the one-shot into build/layout/ with the Python named by PYTHON_EXE, which must have the klayout module, and `make pictures` renews their pictures in doc/. `make crossings` runs the block benches at the crossings of the ranges, which CI does not run. `make search-bench` runs the search logic's self-checking bench in closed loop with the real-number stage and its reset test on the RTL and on the synthesised netlist, with the stage parameters of model/parameters_tt.txt unless MODEL_PARAMETERS names another file. `.ci/run` installs what CI needs, runs `make test` and `make layout`, and then `signoff run` on every configuration in signoff/ (steady_boost, deadtime, oneshot and sampler).

The project needs these tools on the machine: ngspice, Yosys with read_slang, Magic and Netgen, Python 3 with NumPy, pytest and the klayout module, the sky130A kit under $PDK_ROOT, and `signoff`, the sign-off command of this machine. `signoff run` judges every row of the locked limits and the project's own rows, and its last line is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, and the top level steady_boost.spice |
| rtl/ | search logic in SystemVerilog, its Yosys script, the netlister that maps it to the kit's cell subcircuits, the self-checking bench (search_bench.sv) and the reset test (search_reset.sv) |
| benches/ | ngspice decks: converter, core_yield, bias_startup, power_up, power_up_slow, the mismatch benches and one block bench per block; board.inc holds the source, inductor, storage and clock that the converter and power-up benches share, and guard.inc, written by guard.py, their time-step guard. search_bench.py is the command bench that runs the search logic's self-checking bench and reset test in Icarus |
| measure/ | cycle measurement run after the converter bench |
| layout/ | the klayout.db script that draws the dead-time delay, the sampler and the one-shot, and the script that draws their pictures |
| signoff/ | the models configuration, the analog configurations of the drawn cells, the copy of the locked limits and the pending list |
| crossings/ | the configuration of the crossings of the ranges, kept out of CI |
| tests/ | unit tests, with synthetic waveforms in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | design review table, one-shot timing, mismatch, crossings, power-up and converter run notes, layout pictures, design failure notes in doc/failures/ |

The model, the OpenROAD flow of the search logic and the datasheet are not built yet, and the drawn one-shot does not yet replace its schematic in the converter. signoff/pending lists them.

## Run times

Each converter run simulates 2.455 ms (12 whole cycles) on one thread with gear integration and the time-step guard. In the CI run at 65571ec the three converter corners took 600, 604 and 623 s of analysis, each on one core of the 8-core machine. core_yield starts from the operating point with the control rail up and runs the one-shot and sampler sequences side by side (about 25 s a sample alone), and the power-up benches stop after the first switching cycle on the full rail (doc/mismatch.rst, doc/power_up.rst).

| CI run on a clean clone (`bash .ci/run`, empty HOME) | Revision | Wall time | Processor time |
|---|---|---|---|
| 8 cores | 65571ec | 950 s (15.8 min) | 89.0 min (88.2 user, 0.8 system) |
| 8 cores | b11bc71 | 1068 s (17.8 min) | 100.6 min (99.7 user, 0.9 system) |
| 2 cores, under `taskset -c 0,1` | b5bc225 | 3125 s (52.1 min) | 102.2 min (101.4 user, 0.8 system) |
| 8 cores, before the shorter benches | 3ca9e05 | 1413 s (23.6 min) | 179.2 min (178.0 user, 1.2 system) |
| 2 cores, before the shorter benches | 3800349 | 5289 s (88.2 min) | 174.5 min (173.5 user, 1.2 system) |

The present runs are within the 150 processor-minutes and the 120 minutes that CI has. The run at b11bc71 differs from 65571ec only in documents and in the unit tests' temporary folder, and it gave every figure of 65571ec again. The 2-core run was made before the arm latch of pulse_n was merged, which adds a few gates and no bench time, and while other simulations ran on the remaining six cores, which were kept off its two by `taskset`. Its clone had no lock folder beside it, so its lock check had nothing to compare. All three gave SIGNOFF PASS for deadtime, oneshot and sampler and SIGNOFF OPEN for steady_boost, with every failed row listed in signoff/pending.
