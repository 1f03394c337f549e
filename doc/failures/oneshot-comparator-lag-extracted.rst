Drawn comparator one-shot leaves no room at slow_cold
====================================================

On its extracted cell the comparator one-shot decides about three times later than on its schematic: its lag at code 8 is 28.7, 77.5 and 13.9 ns at tt, slow_cold and fast_hot against 10.1, 34.9 and 4.3 ns (oneshot_table, extracted in the clean-clone CI at 83bce08, schematic in the one-shot note). The comparator's output nodes carry about 6 fF of wiring and the larger drawn drains, and its tail runs in weak inversion at -20 C.
The lag adds to every code and grows with it, and together with the fixed ramp wiring it spreads code 8 over 439, 497 and 594 ns at fast_hot, tt and slow_cold, against 437, 484 and 534 ns on the schematic.
Code 2 then sits 0.4 ns inside its 427 ns bound at slow_cold on the nominal part, and only 22 of 40 mismatch samples hold the fine range there (core_yield in the same run).
The fix is not made. A comparator with more tail current while the ramp runs, or a head start that tracks the lag, would take the lag out of the table, and a smaller code-2 capacitor would recentre the fine range meanwhile.
