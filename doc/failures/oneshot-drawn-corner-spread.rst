Drawn one-shot too long for the converter at slow_cold
======================================================

With the second resizing of the drawn one-shot (Timing core layout, Resizing on the drawn cell) extracted, the converter bench at slow_cold walked from code 8 down to codes 1 and 2 (8 8 7 6 5 4 3 2 1 2 1 2) and its judged window was void. Run for 18 cycles, it held codes 1 and 2 from cycle 7 with a residual of 30.3% at pMOS turn-off, against 8% allowed. The earlier schematic held codes 2 and 3 at slow_cold (code 2 at 400.4 ns) with a residual of 7.20%.
The drawn cell is 24% longer at slow_cold than at tt from code 2 upwards (447.6 against 360.8 ns at code 2, oneshot bench, extracted), against about 11% for the earlier schematic. With the bias current held at 20 nA, the gate capacitors alone shorten code 8 by 9% at slow_cold, which offsets the lower bias current, but the drawn cell's wiring takes that offset away (+1% at code 8, oneshot_table bench, extracted and schematic).
The needed on-time at slow_cold then lies between code 1 (290.3 ns) and code 2 (447.6 ns). Shifting codes 2 to 14 down cannot cover both corners, because fast_hot needs about 430 to 440 ns at codes 12 and 13 and the drawn code 14 there is 459.7 ns. That drawing was therefore not adopted, and the converter still simulates the one-shot schematic. The one-shot must be brought within the 10% of the architecture at every corner, for example by the bias-current trim that the architecture names as the fallback, or by a larger share of gate capacitance against wiring.
