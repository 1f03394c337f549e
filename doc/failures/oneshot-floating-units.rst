Deselected timing units drift at fast_hot
=========================================

The oneshot_recovery bench at fast_hot (schematic) gave a code 0 pulse 1.5% shorter when the trigger came 1.5 us after the previous one than when it came 200 us after. The deselected capacitor units floated, and while the ramp sat at 0 V their open switches leaked enough at 85 C to discharge them, so the next ramp started with different leakage from those units. Every deselected unit is now held at vss by a small nMOS weighted like its switch, the units were trimmed from 1.375 um to 1.36 um to keep the 20 ns step, and the bench gives 0.20% at fast_hot.
