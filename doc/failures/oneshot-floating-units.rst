Deselected timing units drift at fast_hot
=========================================

With the dummy driven from qpb but no holds, the oneshot_recovery bench at fast_hot (schematic) gave a width shift of 1.55%. A code 0 pulse 1.5 us after the previous one read 87.5 ns against 88.9 ns rested, and code 8 read 419.2 ns against 420.7 ns.
The deselected capacitor units floated, and while the ramp rested at 0 V the leakage of their open switches at 85 C discharged them, so the next ramp saw a load that depended on the time since the last pulse.
Every deselected unit is now held at vss by a 0.42 um by 0.5 um nMOS driven from the inverse select, weighted like its switch so that every binary unit carries the same load. The units were trimmed from 1.375 um to 1.36 um square to keep the 20 ns step with the added hold loads, and the bench gives 0.23% at fast_hot.
