Model input held constant through the nMOS on-time
===================================================

The first cut of the model ramped the inductor from the input voltage at the start of the cycle and charged the input energy at the mean of the droop. The input capacitor falls by about 5.6 mV (a tenth of the input) while the nMOS conducts, so the peak current, the stored energy and the input energy did not belong to one voltage, and the model gave 97.7% at tt against 92.24% on transistors. The nMOS phase now steps the inductor, the input capacitor and the source together in 256 steps and integrates the input energy over them, which gave 93.38% over the same cycles (model and converter bench at tt, 12 cycles, window of 6).
