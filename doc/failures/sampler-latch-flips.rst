Sampler latches flipped with no input
=====================================

The converter at fast_hot (schematic, 6 cycles with the sampler's inner nodes saved) changed the sampler bit twice outside a strobe.
At 12.77 us after the clock edge of the first cycle the done latch fell from 1.5 V to 0 V while dlyb and doneb were both low, so nothing drove it, and the strobe that followed decided on the attenuators during nMOS conduction.
At 13.43 us in the fifth cycle the bit latch went from late to early within one 24.5 ns step while the StrongARM was precharged and ip and im were both at 0 V.
Both are the latch flips of the simulator that the time-step guard removed from the search flops: the guard keeps steps near 50 ns across turn-off, which is still long enough for a cross-coupled pair of a few femtofarads to land in its other state with ngspice's default charge tolerance.
The four latch nodes (early, earlyb, done and doneb) now carry about 25 fF each in thin-oxide MOS capacitors.
Each latch node then holds more charge than ngspice's charge tolerance, so the truncation-error check follows it, and in silicon the larger node also stands kicks coupled from sw.
The same 4-cycle converter at fast_hot with the capacitors kept the bit and the done latch still through the first cycle, where without them the done latch fell at 12.77 us after the clock edge (`signoff sim` of the converter bench with its stop time cut to 0.855 ms, schematic).
The capacitors add about 1 ns to the done flag (15.7 ns against 14.8 ns at tt) and 0.1 pJ a cycle, and the sampler offset over 30 mismatch samples stays within 5.9 mV (sampler and sampler_offset benches, schematic).
