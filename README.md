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

The datasheet (doc/datasheet.rst) gives every figure with its conditions, its bench and its view. Its tables still come from the CI run at a9d8713, whose one-shot was the earlier schematic that ended its ramp at an inverter's trip. The present one-shot ends its ramp at a comparator against pulse_n's held threshold, so its pulse is an R·C, and it is drawn and simulated extracted in every bench, with the dead-time delay and the sampler. The table below gives the specification's rows for the present revision, from the CI run on a clean clone at dcafb5b (see Run times), with the timing core extracted. Every figure in it is the same as in the CI run at 83bce08, on the same circuits and benches. In that run signoff gave SIGNOFF OPEN for signoff/steady_boost.toml and signoff/oneshot.toml, because every row that missed is listed in signoff/pending, and SIGNOFF PASS for signoff/deadtime.toml and signoff/sampler.toml, and `.ci/run` exited 0. The one-shot's own row is open because signoff judges it only with every cell of its bench drawn, while the bench runs the one-shot on the bias and pulse_n schematics.

| Row of the specification | tt | slow_cold | fast_hot | Limit | Bench, view |
|---|---|---|---|---|---|
| Efficiency at 60 mV after settling | 92.03% | 91.46% | not measured, window void | at least 72% at tt, 62% at every corner (80% stretch at tt) | converter, transistors, timing core extracted |
| Inductor current at pMOS turn-off, worst settled cycle | 3.94% | 5.81% | not measured, window void | below 8% of the peak | converter, as above |
| Settling from code 8 | cycle 1 | cycle 5 | not settled in 12 cycles (codes 8 to 10) | within 24 cycles | converter, as above |
| Controller power, both rails | 0.245 µW | | | at most 1.2 µW at tt | converter, as above |
| Timing-core yield, 40 mismatch samples | | 40 of 40 | | at least 38 of 40 | core_yield, timing core extracted |
| Fine range holds 427 to 521 ns (project row) | | 22 of 40 | | at least 38 of 40 | core_yield, as above |
| Bias start-up | | 26.1 µs worst | | at most 100 µs | bias_startup, schematic, lumped gate loads in place of pulse_n and the one-shot |
| Model efficiency against transistors | 1.06 points | | | at most 3 points at tt | agreement, model and transistors |
| Net output power at 15 mV | 0.43 µW | | | above 0 (stretch) | model bench, model |
| Search logic's self-checking bench, failed checks | 0 | | | none | search_bench, RTL and model |
| Unknown outputs after reset | 0 | | | none | search_bench, Icarus |
| Violations after detailed routing | 0 | | | none | search_flow, OpenROAD |
| Worst slack, slow and fast corners, 5% derate | +0.377 ns | | | at least 0 | search_flow, OpenROAD |

The converter's codes read 8 7 6 7 6 7 6 7 6 7 6 7 at tt, 8 7 6 5 4 3 2 3 2 3 2 3 at slow_cold and 8 9 10 9 8 9 8 9 10 9 10 9 at fast_hot. Code 8 of the one-shot over the 40 measured samples of core_yield at slow_cold has a mean of 587.6 ns and a standard deviation of 30.5 ns (5.2%).

At fast_hot the converter dithers over codes 8 to 10 and had not settled into two adjacent codes within the bench's 12 cycles, so its judged window is void and the rows that need it are not measured there. The fine range of the drawn one-shot holds the 54 to 66 mV window on the nominal part at every corner, with 0.4 ns to spare at slow_cold, so mismatch takes it out in about half the samples there against the 38 of 40 that the project row asks. The one-shot's width also moves by more than 0.5% when a pulse follows another 1.5 µs later. These misses stand in signoff/pending with their figures and the attempts made.

The one-shot is described in doc/oneshot.rst, its drawing and the earlier drawings in doc/timing_core_layout.rst, mismatch runs in doc/mismatch.rst, the crossings of the ranges in doc/crossings.rst (run on earlier circuits), power-up in doc/power_up.rst, bench run times in doc/bench_time.rst, the model in doc/model.rst and the sampler's noise estimate in doc/sampler_noise.rst. The ready flag of the bias rises about 15 µs before the bias current has settled within 5%, which is open too. Both that margin and the bias start-up time in the table come from bias_startup, which loads the bias lines with two lumped gate transistors in place of pulse_n and the one-shot. With those blocks themselves, wired as the top level wires them, the current settles later and ready leads it by more.

The dead-time delay, the sampler and the one-shot are drawn (doc/layout_deadtime.png, doc/layout_sampler.png, doc/layout_oneshot.png) by layout/timing_core.py, which places devices in rows and routes every net on a track or strap given by hand, with no router or track search, and checks its tables and the model bin of every finger. Each cell passes DRC, LVS and its own row on its extracted netlist in its configuration of kind analog (signoff/deadtime.toml, signoff/sampler.toml, signoff/oneshot.toml).

## Set-up and use

Two commands do all the set-up on a fresh machine, from the root of a clone:

| Command | What it does |
|---|---|
| `make converter` | installs the Python packages (klayout among them), synthesises the search logic, draws the timing-core cells and runs the whole converter at the typical corner with the drawn deadtime and sampler, printing its figures |
| `make test` | installs the Python packages, synthesises the search logic and runs the unit tests of the measurement code, the model and its block runs, the netlister, the search bench's reader and the flow's report reader |

`make signoff` runs the whole sign-off of signoff/steady_boost.toml. `make layout` draws the dead-time delay, the sampler and the one-shot into build/layout/ with the Python named by PYTHON_EXE, which must have the klayout module, and `make pictures` renews their pictures in doc/. `make crossings` runs the block benches at the crossings of the ranges, which CI does not run. `make sweep` runs the model bench at the three corners and the model from 10 to 120 mV, and writes doc/model_sweep.csv and doc/model_sweep.png (it installs matplotlib if it is missing). `make parameters` writes model/parameters_tt.txt, the stage parameters that the search logic's self-checking bench reads, from the model bench at tt. `make search-bench` runs that bench and the reset test, and `make flow` the OpenROAD flow of the search logic into build/flow/. `.ci/run` installs what CI needs, runs `make test` and `make layout`, and then `signoff run` on every configuration in signoff/ (steady_boost, deadtime, oneshot and sampler).

The project needs these tools on the machine: ngspice, Icarus Verilog, Yosys with read_slang, OpenROAD-flow-scripts under $FLOW_HOME, Magic and Netgen, Python 3 with NumPy, pytest and the klayout module, the sky130A kit under $PDK_ROOT, and `signoff`, the sign-off command of this machine. `signoff run` judges every row of the locked limits and the project's own rows, and its last line is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, and the top level steady_boost.spice |
| rtl/ | search logic in SystemVerilog, its Yosys script, the netlister that maps it to the kit's cell subcircuits, the self-checking bench (search_bench.sv) and the reset test (search_reset.sv) |
| benches/ | ngspice decks: converter, core_yield, bias_startup, power_up, power_up_slow, the mismatch benches, one block bench per block, the sampler noise estimate, and the switch_node, search_power and timing_idle decks that only the model runs; board.inc holds the source, inductor, storage and clock that the converter and power-up benches share, and guard.inc, written by guard.py, their time-step guard. search_bench.py is the command bench that runs the search logic's self-checking bench and reset test in Icarus |
| measure/ | cycle measurement run after the converter bench |
| model/ | real-number SystemVerilog model of one cycle and its closed loop with the search logic, the model and agreement benches that run the block decks and the model, the sweep generator, and the search bench's stage parameters |
| flow/ | OpenROAD flow script, configuration and constraints of the search logic, and its report reader |
| layout/ | the klayout.db script that draws the dead-time delay, the sampler and the one-shot, and the script that draws their pictures |
| signoff/ | the models configuration, the analog configurations of the drawn cells, the copy of the locked limits and the pending list |
| crossings/ | the configuration of the crossings of the ranges, kept out of CI |
| tests/ | unit tests, with synthetic waveforms in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet, design review table, model, one-shot timing, mismatch, crossings, power-up, sampler noise, converter run and bench run time notes, the model sweep and layout pictures, design failure notes in doc/failures/ |

## Run times

The CI run at dcafb5b used 102.3 processor-minutes, within the run-time budget of 150, and 912 s of wall time on 8 cores. The run at 19a4f0f, which differs only in this file and in signoff/pending, gave the same figures in 90.3 processor-minutes. No run under `taskset -c 0,1` was made at either revision. The larger of the two processor times over 2 cores is 51.2 minutes before any idle time, within the 120 minutes that CI has on 2 cores. The run at 83bce08 gave the same figures but used 245.1 processor-minutes on an earlier machine, where one converter corner took 1090 s of analysis against 354 s here, so the processor time moves with the machine by a factor of about 2.4 and a slower machine can exceed the budget. The table's older rows belong to earlier circuits.

Each converter run simulates 2.455 ms (12 whole cycles) on one thread with gear integration and the time-step guard. In the CI run at dcafb5b the converter's analysis took 354, 354 and 325 s at tt, slow_cold and fast_hot, against about 20 minutes a corner at 83bce08 and 600 to 623 s of analysis in the CI run at 65571ec on the same converter deck. Each core_yield sample took about 51 s and each oneshot_recovery corner about 4 minutes in the same run, with eight runs side by side. The agreement bench adds a fourth converter at tt, stopped after 8 cycles (5.6 minutes in all, 2 of them in its block runs), and the model bench took about 2 minutes a corner. core_yield starts from the operating point with the control rail up and runs the one-shot and sampler sequences side by side, and the power-up benches stop after the first switching cycle on the full rail (doc/mismatch.rst, doc/power_up.rst).

| CI run on a clean clone (`bash .ci/run`, empty HOME) | Revision | Wall time | Processor time |
|---|---|---|---|
| 8 cores, no lock folder beside the clone, same figures as dcafb5b, exit 0 | 19a4f0f | 806 s (13.4 min) | 90.3 min (89.2 user, 1.1 system) |
| 8 cores, same circuits and benches as 83bce08, exit 0 | dcafb5b | 912 s (15.2 min) | 102.3 min (101.1 user, 1.2 system) |
| 8 cores of an earlier machine, drawn comparator one-shot extracted in every bench, exit 1 (signoff/oneshot.toml failed, whose row was listed afterwards) | 83bce08 | 2640 s (44.0 min) | 245.1 min (243.4 user, 1.7 system) |
| 8 cores, no lock folder beside the clone | 3ff086b | 1862 s (31.0 min) | 202.5 min (200.8 user, 1.7 system) |
| 8 cores | 9dc410a | 1838 s (30.6 min) | 205.8 min (204.0 user, 1.8 system) |
| 2 cores, under `taskset -c 0,1` | a9d8713 | 5561 s (92.7 min) | 182.5 min (181.0 user, 1.5 system) |
| 8 cores, before the agreement bench was shortened and the timing core's leakage was added to the model | 1622a18 | 1921 s (32.0 min) | 203.6 min (201.9 user, 1.6 system) |
| 8 cores, before the model and the search logic's benches | 65571ec | 950 s (15.8 min) | 89.0 min (88.2 user, 0.8 system) |
| 2 cores, before the model and the search logic's benches | b5bc225 | 3125 s (52.1 min) | 102.2 min (101.4 user, 0.8 system) |

Every run before 83bce08 gave SIGNOFF PASS for all four configurations. 9dc410a differs from a9d8713 only in documents and comments, and 3ff086b from 9dc410a only in the nodes that two model decks save, and both gave the same figures. On 8 cores, with eight simulations side by side, the same work took more processor time than on 2. The 2-core run at a9d8713 landed within the 120 minutes that CI has, with a processor time above the 150 minutes of the run-time budget. The runs at 1622a18, a9d8713, 9dc410a and dcafb5b had the shared lock folder beside the clone, so their lock check compared it.

After the run at 3ff086b the pulse_n, switch_p, sampler and deadtime_taps benches were given longer time steps where nothing switches, and the power-up benches a damped start. doc/bench_time.rst compares their figures and processor times with the earlier decks, bench by bench. The runs at 83bce08 and dcafb5b carry those decks.
