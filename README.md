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

RESULTS_TABLE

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

RUN_TIMES
