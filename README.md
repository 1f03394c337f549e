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

Figures come from `signoff sim` runs of the benches named below, on the schematic netlists at the typical corner (tt, 1.35 V, 25 °C), unless the row says otherwise. No block is drawn yet, so no figure comes from an extracted layout, and no model exists yet.

| Figure | Value | Limit | Run | View |
|---|---|---|---|---|
| Efficiency at 60 mV, tt | 92.4% | at least 72% | converter, tt | schematic |
| Efficiency, slow_cold and fast_hot | 84.6% and 86.8% | at least 62% | converter, slow_cold and fast_hot | schematic |
| Residual current at pMOS turn-off, worst of the last 8 cycles | 7.96% at tt, 42.5% at slow_cold, 58.9% at fast_hot | below 8% | converter, each corner | schematic (unmet at two corners, pending) |
| Settling from code 8 | not settled at any corner | within 24 cycles | converter, each corner | schematic (unmet, pending) |
| Controller power, both rails, tt | 0.200 µW (0.171 µW vctl, 0.029 µW vst_ctl) | at most 1.2 µW | converter, tt | schematic |
| Input voltage and extracted share of 16.98 µW, tt | 59.4 mV, 99.9% | | converter, tt | schematic |
| τN at tt, slow_cold, fast_hot | 13.67, 13.90, 13.06 µs | 12.33 to 15.07 µs | pulse_n | schematic |
| One-shot at tt, codes 0, 8 and 15 | 110.1, 481.4, 950.7 ns, monotonic, middle step 20.0 ns | monotonic | oneshot | schematic |
| Dead-time taps at tt, sel 0 to 7 | 2.0, 3.0, 3.5, 4.0, 4.5, 5.0, 8.0, 16.0 ns | | deadtime | schematic |
| Sampler bit, sw 5 mV above and below storage | 1 and 0 at every corner | 1 and 0 | sampler, each corner | schematic |
| Timing-core yield at slow_cold, 1.25 V | 40 of 40 samples good | 38 of 40 | core_yield, slow_cold, 40 samples, in the CI run of the sign-off | schematic |
| Bias start-up | 7.5 µs at tt, at most 9.1 µs over the corners | at most 100 µs | bias_startup, each corner | schematic |
| Damper settling to 10 mV | 83, 259, 196 ns at tt, slow_cold, fast_hot | below 1000 ns | switch_n, each corner | schematic |
| Power-up, storage lost and largest inductor current | at most 0.18 mV and 8.0 mA over the corners | 18 mV, 10 mA | power_up, each corner | schematic |
| Search logic on the kit's cell transistors | no missed checkpoint at any corner with 2 ns clock edges | none | search, each corner | schematic |

The efficiency figures are met at every corner, but the search code jumps by several steps at some clock edges (see the note on slow clock edges in doc/failures/), so the run does not settle and the residual window at slow_cold and fast_hot holds cycles far from zero current. The model agreement, the model's low-input figure, the search logic's self-checking bench and its OpenROAD flow are not built yet.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the root of a clone:

| Command | What it does |
|---|---|
| `make converter` | installs the Python packages, synthesises the search logic and runs the whole converter at the typical corner, printing its figures |
| `make test` | installs the Python packages, synthesises the search logic and runs the unit tests of the measurement code and the netlister |

`make signoff` runs the whole sign-off of signoff/steady_boost.toml, as CI does. `.ci/run` installs what CI needs, runs `make test` and then `signoff run` on every configuration in signoff/.

The project needs these tools on the machine: ngspice, Yosys with read_slang, Python 3 with NumPy and pytest, the sky130A kit under $PDK_ROOT, and `signoff`, the sign-off command of this machine. `signoff run` judges every row of the locked limits and the project's own rows, and its last line is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, and the top level steady_boost.spice |
| rtl/ | search logic in SystemVerilog, its Yosys script and the netlister that maps it to the kit's cell subcircuits |
| benches/ | ngspice decks: converter, core_yield, bias_startup, power_up and one block bench per block |
| measure/ | cycle measurement run after the converter bench |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| tests/ | unit tests, with synthetic waveforms in tests/cases/ |
| doc/ | design review table, design failure notes in doc/failures/ |

The model, the layout of the timing core, the OpenROAD flow of the search logic and the datasheet are not built yet; signoff/pending lists them.

## Run times

Each converter run simulates 6.455 ms (32 whole cycles) on one thread with gear integration. The three corner runs of the results above took 34.5 min (tt), 33.2 min (slow_cold) and 31.3 min (fast_hot) of wall time, side by side on this 8-core machine, and they are the longest benches of the sign-off. One core_yield sample at slow_cold takes about 2.7 min. The slow_cold converter run was timed before the bench's limit was set to 90 minutes. The two CI runs on a clean clone (`bash .ci/run`, empty HOME, all configurations) took 2931 s and 2632 s of wall time on 8 cores, and each sign-off verdict was SIGNOFF OPEN with every failed row listed in signoff/pending; their figures are those of the table above.
